* biquad OTA loop supply and bias from the bias cell

* supply from 0 V
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})

* drive the range pin through 10 kohm from a ramped source
Vspd spds 0 DC {speed*vdd} PWL(0 0 10u {speed*vdd})
Rspd spds speed 10k

* bias currents and references from the bias cell, as in the channel
Xbias vdd 0 speed ib_tia ib1 ib2 iz_mix vocm_tia vcmi vcm bias_blocks
XMdt ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdz iz_mix iz_mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cvt vocm_tia 0 100f
