* TIA feedback network

* Both sides sit in one cell, so the Rf units interleave and the Cf plates mirror.
.subckt tia_feedback outp outn pd pdd vss
XRFP1 outp rfp1 vss sky130_fd_pr__res_high_po w=0.69 l=25.385 ; 4 units of 12.5 kohm, 50 kohm
XRFP2 rfp1 rfp2 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRFP3 rfp2 rfp3 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRFP4 rfp3 pd vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRFN1 outn rfn1 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRFN2 rfn1 rfn2 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRFN3 rfn2 rfn3 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRFN4 rfn3 pdd vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XCFP pd outp sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0 ; 659 fF, sets phase margin and a 5 MHz bandwidth
XCFN pdd outn sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0
.ends tia_feedback
