* gophase recovery, slow range
.param fc0=25k fclk0=500k s0=0 fc1=200k fclk1=4meg s1=1
.param ton=40u ts1=320u ts2=360u tstop=580u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include recovery.inc

* dark, then 5 uA from ton
Vamp amp 0 PWL(0 0 {ton} 0 {ton+10n} 5)

* reference and clock, fast from ts1 to ts2
Vref1 ref1 0 PULSE(0 {vdd} 0 1n 1n {0.5/fc0-1n} {1/fc0} {floor(ts1*fc0 + 0.5)})
Vref2 ref2 ref1 PULSE(0 {vdd} {ts1} 1n 1n {0.5/fc1-1n} {1/fc1} {floor((ts2-ts1)*fc1 + 0.5)})
Vref3 refs ref2 PULSE(0 {vdd} {ts2} 1n 1n {0.5/fc0-1n} {1/fc0})
Vclk1 clk1 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk0-1n} {1/fclk0} {floor(ts1*fclk0 + 0.5)})
Vclk2 clk2 clk1 PULSE(0 {vdd} {ts1} 1n 1n {0.5/fclk1-1n} {1/fclk1} {floor((ts2-ts1)*fclk1 + 0.5)})
Vclk3 clks clk2 PULSE(0 {vdd} {ts2} 1n 1n {0.5/fclk0-1n} {1/fclk0})

* events: input back, end of the window, end of the reference period, carrier period
Vbs back_settle 0 {ton}
Ves end_settle 0 {ts1}
Vrs ref_settle 0 {ts1}
Vps period_settle 0 {1/fc0}
Vbf back_to_fast 0 {ts1}
Vef end_to_fast 0 {ts2}
Vrf ref_to_fast 0 {ts2}
Vpf period_to_fast 0 {1/fc1}
Vbt back_to_slow 0 {ts2}
Vet end_to_slow 0 {tstop}
Vrt ref_to_slow 0 {tstop}
Vpt period_to_slow 0 {1/fc0}

* KLU solves this whole clocked channel about a fifth faster than the default solver.
* A time-step tolerance of 20 (default 7) cuts the run by a third to a half and moved no figure by
* 5% of its distance to the row's limit at tt or ss_hot.
.options klu trtol=20
.control
set num_threads=1
set recovery_events = ( settle to_fast to_slow )
save v(outp) v(outn)
+ v(back_settle) v(end_settle) v(ref_settle) v(period_settle)
+ v(back_to_fast) v(end_to_fast) v(ref_to_fast) v(period_to_fast)
+ v(back_to_slow) v(end_to_slow) v(ref_to_slow) v(period_to_slow)
* The 40 ns print step holds a whole number of points in either carrier period, and the step is
* capped at 160 ns as in channel_slow.
tran 40n 580u 0 160n
.include recovery_measure.inc
.endc
.end
