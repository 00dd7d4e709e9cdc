* merge case with schematic names, extracted by Magic
.subckt cell vdd vss a b c g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.4 as=0.6 ps=4.2 w=4 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=1.5 ps=9 w=4 l=2
X2 vdd g b vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=1
X3 c g vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=4 l=2
X4 vss vss vss sky130_fd_pr__res_high_po_0p69 l=25.39
X5 a r1 vss sky130_fd_pr__res_high_po_0p69 l=25.39
X6 r1 b vss sky130_fd_pr__res_high_po_0p69 l=25.39
Cw0 a vss 0.2f
.ends
