* merge case, extracted by Magic
.subckt cell vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.4 as=0.6 ps=4.2 w=4 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=1.5 ps=9 w=4 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=40 ps=300 w=4 l=2
X3 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=1
X4 a b sky130_fd_pr__cap_mim_m3_1 l=4.7 w=4.7
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.7 w=4.7
Cw0 a b 1.5e-15
Cw1 a vss 0.2f
.ends
