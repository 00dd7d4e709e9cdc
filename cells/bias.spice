* gophase bias and references
.subckt bias vdd vss vocm_tia vcm_in vcm_out igm1 iz1 igm2 iz2 igm3 iz3 igm4 iz4

* Generate the constant-gm current
* Every PMOS mirror device below is a copy of the 2.5 uA unit XMP1
XMP1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; lvt keeps V_SG near 0.85 V at ss cold
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; core mirror diode
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; K = 1 side, long for matching
XMN2A pbias nbias source_rb vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; K = 4 side, four copies of XMN1
XRB source_rb vss vss sky130_fd_pr__res_high_po w=1 l=91.5 ; R_B sets 2.5 uA at tt

* Start the core
* The sense device overpowers the weak pull-up once the core runs, which turns the injector off
XMS1 pbias start nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; injector, pbias to nbias
XMS2 start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; sense, copy of XMN1
XMS3A start vss pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak pull-up, about 0.5 uA
XMS3B pull_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; stacked because the L = 20 bin fails at ss

* Generate the V_GS over R current
* Follower XMVB holds V_GS of XMVA across R2 and returns the R2 current to the I_Z summing diode
XMVBIAS vgs_drive pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; one unit into XMVA
XMVA vgs_drive vgs_top vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; wide for a steep negative TC
XMVB iz_sum vgs_drive vgs_top vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; wide for 0.2 V drain headroom at ss cold
XR2 vgs_top vss vss sky130_fd_pr__res_high_po w=1 l=178 ; weights the falling part of I_Z
XCCOMP vgs_drive vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF dominant pole of the follower loop

* Sum the two parts of I_Z
XMSUM iz_sum nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; constant-gm part, copy of XMN1
XMZ iz_sum iz_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32 ; 4 units

* Turn I_Z into a sink reference
XMZC iz_n iz_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; 2 units, half of I_Z
XMZN iz_n iz_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16 ; diode that the sinks below copy

* Sink one pair of references for each channel
* A channel mirrors them from its own supply, so the drop along a column's vdd moves no block current.
* Outputs of an unused channel are tied to vss and then carry no current.
XMG1 igm1 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76 ; two copies of XMN1, 5% narrower for their higher V_DS
XMZ1 iz1 iz_n vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76 ; half of I_Z, 5% narrower for the higher V_DS
XMG2 igm2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76
XMZ2 iz2 iz_n vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76
XMG3 igm3 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76
XMZ3 iz3 iz_n vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76
XMG4 igm4 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76
XMZ4 iz4 iz_n vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=2 as=1.1 ad=1.1 ps=8.76 pd=8.76

* Build the TIA output common mode
XMOC vocm_tia iz_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32 ; 4 units
XR48 vocm_tia vocm_replica vss sky130_fd_pr__res_high_po w=1 l=146.5 ; 48 kohm
XMREP vocm_replica vocm_replica vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58 ; replica of the mixer input device

* Divide the supply for the biquad
XRTOP vdd vcm_out vss sky130_fd_pr__res_high_po w=0.35 l=179 ; 180 kohm
XRMID vcm_out vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=69.5 ; 70 kohm
XRBOT vcm_in vss vss sky130_fd_pr__res_high_po w=0.35 l=109.5 ; 110 kohm

* Decouple the references
* Bottom plates sit on vss, so their parasitic is shorted and no Cbp is drawn for them
XCOCM0 vocm_tia vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; four 1.47 pF units
XCOCM1 vocm_tia vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCOCM2 vocm_tia vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCOCM3 vocm_tia vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCIN0 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCIN1 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCIN2 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCIN3 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCOUT0 vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCOUT1 vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCOUT2 vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCOUT3 vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Add wire loads
Cwpbias pbias vss 5f
Cwnbias nbias vss 3f
Cwiz_sum iz_sum vss 3f
Cwiz_n iz_n vss 3f
Cwvgs_top vgs_top vss 2f
.ends bias
