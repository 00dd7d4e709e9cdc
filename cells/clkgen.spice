* Two-phase clock generator
.subckt clkgen vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab

* input squaring
Xin1 clk ckb vdd vss clkgen_inv
Xin2 ckb ck vdd vss clkgen_inv

* cross-coupled steering
Xnor1 ckb p2 n1 vdd vss clkgen_nor
Xnor2 ck p1 n2 vdd vss clkgen_nor

* non-overlap delay, two long-channel stages a phase
Xd11 n1 d11 vdd vss clkgen_slow
Xd12 d11 d12 vdd vss clkgen_slow
Xd21 n2 d21 vdd vss clkgen_slow
Xd22 d21 d22 vdd vss clkgen_slow

* advanced phases open the top-plate switches first
Xa11 d12 p1ab vdd vss clkgen_drv
Xa12 p1ab p1a vdd vss clkgen_drv
Xa21 d22 p2ab vdd vss clkgen_drv
Xa22 p2ab p2a vdd vss clkgen_drv

* late phases, one slow stage behind
Xl11 p1a l1 vdd vss clkgen_adv
Xl12 l1 p1 vdd vss clkgen_drv
Xl13 p1 p1b vdd vss clkgen_drv
Xl21 p2a l2 vdd vss clkgen_adv
Xl22 l2 p2 vdd vss clkgen_drv
Xl23 p2 p2b vdd vss clkgen_drv

* wire loads
* Every node carries its wire. With bare 2 fF nodes the ff_cold edges rang from point to point
* under trapezoidal integration, and the runs took three times as long as at tt.
Cw1 n1 vss 5f
Cw2 n2 vss 5f
Cw3 d12 vss 5f
Cw4 d22 vss 5f
Cw5 l1 vss 5f
Cw6 l2 vss 5f
Cw7 ck vss 5f
Cw8 ckb vss 5f
Cw9 d11 vss 5f
Cw10 d21 vss 5f
Cw11 p1ab vss 5f
Cw12 p2ab vss 5f
.ends clkgen

* squaring inverter, minimum length for sharp edges
.subckt clkgen_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.84 pd=2.84 ; 2:1 p/n balances the edges
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends clkgen_inv

* steering gate
.subckt clkgen_nor a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.84 pd=2.84
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.84 pd=2.84
XMpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 ; stacked pair, double width
XMpb y b m vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
Cwm m vss 2f
.ends clkgen_nor

* non-overlap delay stage
.subckt clkgen_slow a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long L slows the edge
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends clkgen_slow

* advance delay stage
.subckt clkgen_adv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long L slows the edge
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends clkgen_adv

* phase driver, sized for the switch gates of one biquad
* The n devices here and in the squaring and steering gates are split into fingers of 0.5 um or
* less. At ff and -40 C a minimum-length nfet_01v8 finger of 1.5 to 3 um took twice the Newton
* iterations of tt while its gate slewed, and the generator four times, in every clocked bench.
* The p device stays one finger, because as four it raised the biquad's settling error at ss_cold
* from 0.066% to 0.09%.
.subckt clkgen_drv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends clkgen_drv
