* symmetry case, extracted by Magic
.subckt bq_ota vdd vss inp inn outp outn
X0 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=1
Cw0 outp vss 40f
Cw1 outp outn 10f
Cw2 outp foldp 2e-15
Cw3 outn vss 41f
Cw4 outn foldn 0.002p
Cw5 foldp vss 60f
Cw6 foldn vss 61f
Cw7 loadp vss 30f
Cw8 loadn vss 20f
Cw9 loadn vdd 10.9f
Cw10 inp vss 20f
Cw11 inn vss 19.5f
.ends bq_ota
