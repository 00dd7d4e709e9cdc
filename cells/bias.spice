* gophase bias and references
.subckt bias vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out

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

* Buffer the speed input with minimum inverters
XMI1P speed_bar speed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI1N speed_bar speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI2P speed_buf speed_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI2N speed_buf speed_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Switch the slow-range legs
* The mirror gates are switched, not the drains, because a drain switch has too little V_SG at 1.62 V
XMTN pbias speed_buf pbias_switched vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pass, carries no DC current
XMTP pbias speed_bar pbias_switched vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pass, lvt so it conducts at ss cold
XMTOFF pbias_switched speed_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; parks the legs off

* Source the TIA bias
XMTIA0 ib_tia pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMTIA ib_tia pbias_switched vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74 ; 3 units

* Source the first OTA bias
XMOTA10 ib_ota1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 1.25 units, 3.1 uA left in the slow range
XMOTA1 ib_ota1 pbias_switched vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=3 as=4.35 ad=4.35 ps=31.74 pd=31.74 ; 3.75 units, 12.5 uA in all for gm against the CMFB bank load

* Source the second OTA bias
XMOTA20 ib_ota2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 1.25 units, 3.1 uA left in the slow range
XMOTA2 ib_ota2 pbias_switched vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=3 as=4.35 ad=4.35 ps=31.74 pd=31.74 ; 3.75 units, 12.5 uA in all for gm against the CMFB bank load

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

* Source the mixer I_Z
XMIZ iz_mix iz_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32 ; 4 units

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
Cwpbias_switched pbias_switched vss 8f
Cwnbias nbias vss 3f
Cwiz_sum iz_sum vss 3f
Cwvgs_top vgs_top vss 2f
.ends bias
