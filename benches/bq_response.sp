* biquad alone, DC gain and response at f0
.param fclk=4meg f0={fclk/100} t1=60u t2=160u vin=0.1
.include ../cells/bq.spice

* supply from 0 V
Vdd vdd 0 PWL(0 0 2u {vdd})

* bias currents and references from the bias cell, fast range
Vspd spds 0 PWL(0 0 2u {vdd})
Rspd spds speed 10k
Xbias vdd 0 speed ib_tia ib1 ib2 iz_mix vocm_tia vcm_in vcm_out bias
* the TIA and mixer bias inputs, as their diodes load them
XMdt ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdz iz_mix iz_mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cvt vocm_tia 0 100f

* clock through the phase generator
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk clks clk 1k
Xck vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab clkgen

* DC step, then a tone at f0, about the mixer's common mode and through its load
Bdiff vd 0 V = time < t1 ? vin : vin*sin(2*pi*f0*(time - t1))
Bip ips 0 V = v(vdd) - 0.35 + v(vd)/2
Bin ins 0 V = v(vdd) - 0.35 - v(vd)/2
Rlp ips inp 35k
Rln ins inn 35k
Cl inp inn 33p

Xbq vdd 0 inp inn outp outn ib1 ib2 vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a p2ab bq
Cop outp 0 1p
Con outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 20n 160u
.include bq_response_measure.inc
.endc
.end
