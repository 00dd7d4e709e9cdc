* netlist with a device that the area estimate has no rule for
.subckt bq_ota a b
XQ1 a b b sky130_fd_pr__npn_05v5 area=1
.ends bq_ota
