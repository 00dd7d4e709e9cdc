* front-end headroom testbench body, shared by the headroom decks

* supply from 0 V
Vdd vdd 0 PWL(0 0 5u {vdd})

* reference held high, then low once the peak has settled
Vref ref 0 PWL(0 0 5u {vdd} 40u {vdd} 40.1u 0)
Vspd sp 0 PWL(0 0 5u {speed*vdd})

* photodiode and dummy, the deck drives pd
Cpd pd 0 2p
Cpdd pdd 0 2p

Xb vdd 0 sp ibt ib1 ib2 iz vocm vcmi vcmo bias_blocks
Xt vdd 0 pd pdd tp tn ibt vocm tia
Xm vdd 0 tp tn ref mp mn iz mixer

* the biquad OTA bias inputs and the clocked C_g as loads
XMl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
Rcg mp mn 2.5meg
Cvi vcmi 0 0.2p
Cvo vcmo 0 0.2p
