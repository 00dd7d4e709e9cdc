* TIA core

.subckt tia_core vdd vss inp inn outp outn ib vocm cmout cmin

* NMOS unit mirrors, 10 uA each at full bias
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; unit, near weak inversion for a low saturation voltage
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=280 l=1 nf=14 as=81.2 ad=81.2 ps=568.12 pd=568.12 ; tail, 14 units, over twice the peak photocurrent
XMSp sinkp ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32 ; sink, 4 units
XMSn sinkn ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32 ; sink, 4 units
XMCT cmtail ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32 ; common-mode amplifier tail, 4 units
XMLP vbpy ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; folding source reference
XMLPC vbp vbn vbpy vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; cascode, matches the drain voltage of the tail and sinks
XMLC vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; PMOS cascode bias

* PMOS references and cascode biases
XMPB vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; PMOS unit
XMPBC vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58 ; cascode, matches the drain voltage of the folding sources
XMPCA vbpcx vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 as=2.61 ad=2.61 ps=18.58 pd=18.58 ; keeps the folding sources at least 55 mV in saturation at the 10 uA peak
XMPCB vbpc vbpc vbpcx vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58 ; output cascode replica
* Feed vbn from vbpc, not vbp. vbp is pulled down through a cascode gated by vbn,
* and that loop has a zero-current state at power-up.
XMPN vbn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 as=1.305 ad=1.305 ps=9.58 pd=9.58 ; half of XMPCA
XMNC vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; starved, keeps the sinks in saturation

* input pair
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 as=34.8 ad=34.8 ps=240.6 pd=240.6 ; wide and short for a low V_GS, 60 um2 for flicker noise
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 as=34.8 ad=34.8 ps=240.6 pd=240.6

* folding sources, fixed and common-mode controlled
XMFp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=8 as=92.8 ad=92.8 ps=644.64 pd=644.64 ; fixed, 8 units, so the common-mode amplifier balances at 5 uA in the slow range
XMCp foldp cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=6 as=26.1 ad=26.1 ps=183.48 pd=183.48 ; controlled, twice XMA4
XMFn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=8 as=92.8 ad=92.8 ps=644.64 pd=644.64 ; fixed, 8 units
XMCn foldn cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=6 as=26.1 ad=26.1 ps=183.48 pd=183.48 ; controlled, twice XMA4

* cascodes
XMPCP outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 as=69.6 ad=69.6 ps=480.58 pd=480.58 ; wide for a low saturation voltage at 1.62 V and 125 C
XMPCN outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 as=69.6 ad=69.6 ps=480.58 pd=480.58
XMNCP outp vbn sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMNCN outn vbn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* common-mode sense
XRSP1 outp rsp1 vss sky130_fd_pr__res_high_po w=0.69 l=25.385 ; 40 units of 12.5 kohm, 10 Rf
XRSP2 rsp1 rsp2 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP3 rsp2 rsp3 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP4 rsp3 rsp4 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP5 rsp4 rsp5 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP6 rsp5 rsp6 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP7 rsp6 rsp7 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP8 rsp7 rsp8 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP9 rsp8 rsp9 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP10 rsp9 rsp10 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP11 rsp10 rsp11 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP12 rsp11 rsp12 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP13 rsp12 rsp13 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP14 rsp13 rsp14 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP15 rsp14 rsp15 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP16 rsp15 rsp16 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP17 rsp16 rsp17 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP18 rsp17 rsp18 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP19 rsp18 rsp19 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP20 rsp19 rsp20 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP21 rsp20 rsp21 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP22 rsp21 rsp22 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP23 rsp22 rsp23 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP24 rsp23 rsp24 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP25 rsp24 rsp25 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP26 rsp25 rsp26 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP27 rsp26 rsp27 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP28 rsp27 rsp28 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP29 rsp28 rsp29 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP30 rsp29 rsp30 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP31 rsp30 rsp31 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP32 rsp31 rsp32 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP33 rsp32 rsp33 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP34 rsp33 rsp34 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP35 rsp34 rsp35 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP36 rsp35 rsp36 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP37 rsp36 rsp37 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP38 rsp37 rsp38 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP39 rsp38 rsp39 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSP40 rsp39 cmout vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN1 outn rsn1 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN2 rsn1 rsn2 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN3 rsn2 rsn3 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN4 rsn3 rsn4 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN5 rsn4 rsn5 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN6 rsn5 rsn6 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN7 rsn6 rsn7 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN8 rsn7 rsn8 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN9 rsn8 rsn9 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN10 rsn9 rsn10 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN11 rsn10 rsn11 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN12 rsn11 rsn12 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN13 rsn12 rsn13 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN14 rsn13 rsn14 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN15 rsn14 rsn15 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN16 rsn15 rsn16 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN17 rsn16 rsn17 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN18 rsn17 rsn18 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN19 rsn18 rsn19 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN20 rsn19 rsn20 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN21 rsn20 rsn21 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN22 rsn21 rsn22 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN23 rsn22 rsn23 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN24 rsn23 rsn24 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN25 rsn24 rsn25 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN26 rsn25 rsn26 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN27 rsn26 rsn27 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN28 rsn27 rsn28 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN29 rsn28 rsn29 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN30 rsn29 rsn30 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN31 rsn30 rsn31 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN32 rsn31 rsn32 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN33 rsn32 rsn33 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN34 rsn33 rsn34 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN35 rsn34 rsn35 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN36 rsn35 rsn36 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN37 rsn36 rsn37 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN38 rsn37 rsn38 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN39 rsn38 rsn39 vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XRSN40 rsn39 cmout vss sky130_fd_pr__res_high_po w=0.69 l=25.385
XCSP outp cmout sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF, cancels the sense node pole
XCSN outn cmout sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* common-mode amplifier
XMA1 cmdrain cmin cmtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; long, keeps the common-mode loop slow for phase margin
XMA2 cmctl vocm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMA3 cmdrain cmdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 as=13.05 ad=13.05 ps=90.58 pd=90.58 ; load for symmetry
XMA4 cmx cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 as=13.05 ad=13.05 ps=90.58 pd=90.58
XMA4C cmctl vbpc cmx vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 as=52.2 ad=52.2 ps=360.58 pd=360.58 ; cascode, matches the controlled sources

.ends tia_core
