* Fully differential transimpedance amplifier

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
XRSP outp cmout vss sky130_fd_pr__res_high_po w=0.35 l=510 ; about 10 Rf
XRSN outn cmout vss sky130_fd_pr__res_high_po w=0.35 l=510
XCSP outp cmout sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF, cancels the sense node pole
XCSN outn cmout sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Cbpsp cmout vss 5f

* common-mode amplifier
XMA1 cmdrain cmin cmtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; long, keeps the common-mode loop slow for phase margin
XMA2 cmctl vocm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMA3 cmdrain cmdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 as=13.05 ad=13.05 ps=90.58 pd=90.58 ; load for symmetry
XMA4 cmx cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 as=13.05 ad=13.05 ps=90.58 pd=90.58
XMA4C cmctl vbpc cmx vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 as=52.2 ad=52.2 ps=360.58 pd=360.58 ; cascode, matches the controlled sources

* wire loads
Cwfp foldp vss 5f
Cwfn foldn vss 5f
Cwt tail vss 3f
Cwc cmctl vss 3f
Cwm cmout vss 2f
.ends tia_core

.subckt tia_feedback out in vss
XRF out in vss sky130_fd_pr__res_high_po w=0.69 l=105.05 ; 50 kohm
XCF in out sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0 ; 659 fF, sets phase margin and a 5 MHz bandwidth
Cbpf out vss 32.9f
.ends tia_feedback

* The core and the feedback network are separate subcircuits so that a testbench
* can open either loop. tia joins the common-mode sense to the amplifier input.
.subckt tia vdd vss pd pdd outp outn ib vocm
Xcore vdd vss pd pdd outp outn ib vocm cm cm tia_core
Xfbp outp pd vss tia_feedback
Xfbn outn pdd vss tia_feedback
.ends tia
