* netlist of known device areas for the area estimate check
.subckt bq_ota a b
XM1 a b b b sky130_fd_pr__nfet_01v8 w=10 l=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bq_ota
.subckt bias a b
XR1 a b b sky130_fd_pr__res_high_po w=1 l=20 ; 20 um2
.ends bias
.subckt chbias a b
XM1 a b b b sky130_fd_pr__pfet_01v8 w=3 l=1
.ends chbias
.subckt unit a b
XM1 a b b b sky130_fd_pr__pfet_01v8 w=2 l=1 $ 2 um2
.ends unit
.subckt tia a b
X1 a b unit
X2 a b unit
.ends tia
.subckt mixer a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mixer
.subckt clkgen a b
XM1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends clkgen
.subckt bq a b
X1 a b bq_ota
X2 a b bq_ota
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bq
