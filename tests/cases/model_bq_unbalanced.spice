* biquad netlist whose C_e has one unit more on its positive side
.subckt bq_gin inp inn x1p x1n vcm_in p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss
XCgp1 gtp gbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCgn1 gtn gbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends bq_gin
.subckt bq_array vdd vss inp inn outp outn
XCap atp abp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCan atn abn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcp ctp cbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcn ctn cbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep1 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep2 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen1 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp1 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn1 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp1 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn1 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends bq_array
