* gophase recovery, fast range
.param fc0=200k fclk0=4meg s0=1
.param ton=10u to1=50u to2=65u tr1=100u tr2=150u tk1=195u tk2=197.5u tstop=222.5u
* keep the fast range for the whole run
.param fc1=200k s1=1 ts1=1 ts2=2
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include recovery.inc

* dark, 5 uA from ton, overrange at 10 uA from to1 to to2
Vamp amp 0 PWL(0 0 {ton} 0 {ton+10n} 5 {to1} 5 {to1+10n} 10 {to2} 10 {to2+10n} 5)

* reference, held low from tr1 to tr2
* Low is the harder level, because the mixer then passes the photocurrent's DC inverted and the
* output swings furthest from its settled level.
Vref1 ref1 0 PULSE(0 {vdd} 0 1n 1n {0.5/fc0-1n} {1/fc0} {floor(tr1*fc0 + 0.5)})
Vref2 refs ref1 PULSE(0 {vdd} {tr2} 1n 1n {0.5/fc0-1n} {1/fc0})

* clock, held low from tk1 to tk2
Vclk1 clk1 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk0-1n} {1/fclk0} {floor(tk1*fclk0 + 0.5)})
Vclk2 clks clk1 PULSE(0 {vdd} {tk2} 1n 1n {0.5/fclk0-1n} {1/fclk0})

* events: input back, end of the window, end of the reference period, carrier period
Vbs back_settle 0 {ton}
Ves end_settle 0 {to1}
Vrs ref_settle 0 {to1}
Vps period_settle 0 {1/fc0}
Vbo back_overrange 0 {to2}
Veo end_overrange 0 {tr1}
Vro ref_overrange 0 {to1}
Vpo period_overrange 0 {1/fc0}
Vbr back_ref_stop 0 {tr2}
Ver end_ref_stop 0 {tk1}
Vrr ref_ref_stop 0 {tr1}
Vpr period_ref_stop 0 {1/fc0}
Vbk back_clk_stop 0 {tk2}
Vek end_clk_stop 0 {tstop}
Vrk ref_clk_stop 0 {tk1}
Vpk period_clk_stop 0 {1/fc0}

* KLU solves this whole clocked channel about a fifth faster than the default solver.
* A time-step tolerance of 20 (default 7) cuts the run by a third to a half and moved no figure by
* 5% of its distance to the row's limit at tt or ss_hot.
.options klu trtol=20
.control
set num_threads=1
set recovery_events = ( settle overrange ref_stop clk_stop )
save v(outp) v(outn)
+ v(back_settle) v(end_settle) v(ref_settle) v(period_settle)
+ v(back_overrange) v(end_overrange) v(ref_overrange) v(period_overrange)
+ v(back_ref_stop) v(end_ref_stop) v(ref_ref_stop) v(period_ref_stop)
+ v(back_clk_stop) v(end_clk_stop) v(ref_clk_stop) v(period_clk_stop)
tran 20n 222.5u
.include recovery_measure.inc
.endc
.end
