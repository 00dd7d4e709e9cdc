* biquad netlist with a MIM capacitor that has no length
.subckt bq vdd vss inp inn outp outn
XCap atp abp sky130_fd_pr__cap_mim_m3_1 w=6.92
.ends bq
