* TIA loop supply and bias from two bias cells

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* drive the range pin through 10 kohm from a ramped source
Vspd spds 0 dc {speed*vdd} pwl(0 0 10u {speed*vdd})
Rspd spds speed 10k

* bias each copy from its own bias cell, unused outputs loaded by their diodes
Xbias vdd 0 speed ibs ib1 ib2 iz vocm vcmi vcmo bias_blocks
XMd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMdz iz iz 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xbiasl vdd 0 speed ibsl ib1l ib2l izl vocml vcmil vcmol bias_blocks
XMd1l ib1l ib1l 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMd2l ib2l ib2l 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMdzl izl izl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
