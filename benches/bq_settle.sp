* biquad settling, fast range
.param fclk=4meg fc=200k tstep=5u
.include ../cells/bq.spice
.include bias_blocks.inc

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

* full-scale mixer output from a 5 uA tone, switched on at tstep, through the mixer's load
Bdiff vd 0 V = time < tstep ? 0 : 0.25*(1 + sin(2*pi*fc*time))*(sin(2*pi*fc*time) > 0 ? 1 : -1)
Bip ips 0 V = v(vdd) - 0.35 + v(vd)/2
Bin ins 0 V = v(vdd) - 0.35 - v(vd)/2
Rlp ips inp 35k
Rln ins inn 35k
Cl inp inn 33p

Xbq vdd 0 inp inn outp outn ib1 ib2 vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a p2ab bq
Cop outp 0 1p
Con outn 0 1p
Vts nts 0 {tstep}
Vfclk nfclk 0 {fclk}

.control
set num_threads=1
save v(outp) v(outn) v(xbq.v1p) v(xbq.v1n) v(p1a) v(p2a) v(vdd) v(nts) v(nfclk)
* Cap the step at 4 ns, because with no fourth argument the 1 ns print step becomes the largest
* step and pins the whole run to it.
tran 1n 20u 0 4n
let vo = v(outp) - v(outn)
let vfirst = v(xbq.v1p) - v(xbq.v1n)
.include settle_measure.inc
.endc
.end
