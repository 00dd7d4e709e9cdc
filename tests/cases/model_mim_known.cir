* MIM stand-in of 2 fF/um2 with no perimeter term, for the capacitor-value check
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
