* bq_ota folded-cascode OTA
.subckt bq_ota vdd vss inp inn outp outn ib vcm p1 p1b p2 p2b

* ib diode, two sink units under a cascode so that their Vds matches the sinks
XMBC ib vcn bias_mid vss sky130_fd_pr__nfet_01v8 w=18 l=3 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ cascode unit
XMB bias_mid ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 as=3.48 ad=3.48 ps=25.16 pd=25.16 $ 2 sink units, 6.25 uA each

* tail gate, one tail unit
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ tail unit
XMPBN vbp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ sink unit, no cascode so that vcn can start

* NMOS cascode gate, a cascode-density diode over a triode device that sets the sink Vds
XMCNP vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ tail unit, 6.25 uA
XMCN vcn vcn cn_mid vss sky130_fd_pr__nfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ at the density of the NMOS cascodes
XMCNB cn_mid vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2.8 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ W/L trimmed so the sinks keep about 0.1 V over saturation at ss_cold

* PMOS cascode gate, the same scheme for the loads
XMCP vcp vcp cp_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ cascode unit
XMCPB cp_top vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ W/L trimmed for a load Vsd near 0.2 V at ss_cold
XMCPC vcp vcn cp_mid vss sky130_fd_pr__nfet_01v8 w=18 l=3 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ NMOS cascode unit
XMCPN cp_mid ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ sink unit

* CMFB reference, one load unit and one cascode unit at 6.25 uA, the density of the loads
XMRL ref_mid cmfb_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ load unit
XMRC cmfb_ref vcp ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ PMOS cascode unit
XMRNC cmfb_ref vcn rn_mid vss sky130_fd_pr__nfet_01v8 w=18 l=3 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ NMOS cascode unit
XMRN rn_mid ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ sink unit

* tail, 20 units, 125 uA at full bias, L = 2 so the current holds as the tail node moves
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 as=58 ad=58 ps=411.6 pd=411.6

* input pair, 12 fingers of 20 x 1 a side, bulk on the tail
* 240 um2 a side holds the pair's sigma(Vos) to 1.3 mV, which the first OTA multiplies by 1 + K
XMIP foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 as=69.6 ad=69.6 ps=486.96 pd=486.96
XMIN foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 as=69.6 ad=69.6 ps=486.96 pd=486.96

* sinks, 16 units of 6 x 4 a side, 100 uA at full bias
* W/L = 24 leaves the NMOS cascode 0.1 V over saturation at ff, 1.62 V and 125 C, where the
* constant-gm bias runs 1.5 times its typical current; the area keeps the sinks' offset share.
XMSP foldp ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=16 as=27.84 ad=27.84 ps=201.28 pd=201.28
XMSN foldn ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=16 as=27.84 ad=27.84 ps=201.28 pd=201.28

* NMOS cascodes, 3 units of 12 x 3 a side, L = 3 for output resistance
XMNCP outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=36 l=3 nf=3 as=10.44 ad=10.44 ps=73.74 pd=73.74
XMNCN outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=36 l=3 nf=3 as=10.44 ad=10.44 ps=73.74 pd=73.74

* PMOS cascodes, 6 units of 16 x 2 a side, wide so they stay saturated at 1.62 V
XMPCP outp vcp loadp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 as=27.84 ad=27.84 ps=195.48 pd=195.48
XMPCN outn vcp loadn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 as=27.84 ad=27.84 ps=195.48 pd=195.48

* loads on the CMFB node, 6 units of 8 x 2 a side, 37.5 uA a side at full bias
* The gate area is what the CMFB bank must move each period, so it is kept at 96 um2 a side,
* which holds the loads' share of the offset near 0.7 mV.
XMLP loadp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48
XMLN loadn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48

* CMFB sense, four 25 fF units a side
XCCCP1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCP2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCP3 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCP4 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCN1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCN2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCN3 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCCCN4 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* CMFB bank a, one 25 fF unit a side, on the outputs in phase 1 and refreshed in phase 2
* Each bank unit loads its output like 1/(2 C fclk), 5 Mohm in the fast range, the largest
* load on the OTA. A smaller unit left the output common mode unsettled 5 us after power-up
* at ss_cold, which showed as settling error.
* minimum lvt switches
XCSAP1 sap_top sap_bot sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCSAN1 san_top san_bot sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XSAP1TN sap_top p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP1TP sap_top p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP1BN sap_bot p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP1BP sap_bot p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN1TN san_top p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN1TP san_top p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN1BN san_bot p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN1BP san_bot p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP2TN sap_top p2 cmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP2TP sap_top p2b cmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP2BN sap_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP2BP sap_bot p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN2TN san_top p2 cmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN2TP san_top p2b cmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN2BN san_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAN2BP san_bot p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* CMFB bank b, on the outputs in phase 2 and refreshed in phase 1
XCSBP1 sbp_top sbp_bot sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCSBN1 sbn_top sbn_bot sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XSBP2TN sbp_top p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP2TP sbp_top p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP2BN sbp_bot p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP2BP sbp_bot p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN2TN sbn_top p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN2TP sbn_top p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN2BN sbn_bot p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN2BP sbn_bot p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP1TN sbp_top p1 cmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP1TP sbp_top p1b cmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP1BN sbp_bot p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP1BP sbp_bot p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN1TN sbn_top p1 cmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN1TP sbn_top p1b cmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN1BN sbn_bot p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN1BP sbn_bot p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends bq_ota
