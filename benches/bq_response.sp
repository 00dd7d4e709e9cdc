* biquad alone, DC gain, f0 and Q from four tones
.param fclk=4meg fbase={fclk/200} tsettle=40u vdc=0.05 vtone=0.04
.include ../cells/bq.spice
.include bias_blocks.inc

* Keep the default solver. KLU ran a fifth faster but at ff_hot left a 0.5 mV wander on the held
* outputs, which took 10% off the 2 f0 tone.

* supply from 0 V
Vdd vdd 0 PWL(0 0 2u {vdd})

* bias currents and references from the bias cell, fast range
Vspd spds 0 PWL(0 0 2u {vdd})
Rspd spds speed 10k
Xbias vdd 0 speed ib_tia ib1 ib2 iz_mix vocm_tia vcm_in vcm_out bias_blocks
* the TIA and mixer bias inputs, as their diodes load them
XMdt ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdz iz_mix iz_mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cvt vocm_tia 0 100f

* clock through the phase generator
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk clks clk 1k
Xck vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab clkgen

* DC level and tones at f0/2, f0, 3f0/2 and 2f0, about the mixer's common mode and through its load
* Alternate sine and cosine to keep the input peak near 0.15 V.
Bdiff vd 0 V = vdc + vtone*(sin(2*pi*fbase*time) + cos(4*pi*fbase*time)
+ + sin(6*pi*fbase*time) + cos(8*pi*fbase*time))
Bip ips 0 V = v(vdd) - 0.35 + v(vd)/2
Bin ins 0 V = v(vdd) - 0.35 - v(vd)/2
Rlp ips inp 35k
Rln ins inn 35k
Cl inp inn 33p

Xbq vdd 0 inp inn outp outn ib1 ib2 vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a p2ab bq
Cop outp 0 1p
Con outn 0 1p

* tone plan for the measurement
Vfclk nfclk 0 {fclk}
Vfbase nfbase 0 {fbase}
Vtsettle ntsettle 0 {tsettle}

* A time-step tolerance of 20 (default 7) cuts the run by a third to a half and moved no figure by
* 5% of its distance to the row's limit at tt or ff_cold.
.options trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(nfclk) v(nfbase) v(ntsettle)
tran 20n 90u
.include bq_response_measure.inc
.endc
.end
