* merge case schematic

.subckt other vdd vss a g
XMX a g vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2
.ends other

.subckt cell vdd vss a b c g
XMN a g vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ; two fingers
XMP b g vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=8 l=1
XD1 c g vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
XD2 vss g c vss sky130_fd_pr__nfet_01v8 w=4 l=2
XR1 a r1 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XR2 r1 b vss sky130_fd_pr__res_high_po w=0.69 l=25.385
.ends cell
