* bq_ota folded-cascode OTA
.subckt bq_ota vdd vss inp inn outp outn ib vcm p1 p1b p2 p2b

* ib diode, two sink units under a cascode so that their Vds matches the sinks
XMBC ib vcn bias_mid vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ cascode unit
XMB bias_mid ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; 2 units

* tail gate, one tail unit
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ tail unit
XMPBN vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sink unit, no cascode so that vcn can start

* NMOS cascode gate, a cascode-density diode over a triode device that sets the sink Vds
XMCNP vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ tail unit, 5 uA
XMCN vcn vcn cn_mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA at the cascode density
XMCNB cn_mid vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ W/L trimmed for 0.33 V at tt, above the L = 6 sinks' 0.22 V saturation

* PMOS cascode gate, the same scheme for a load Vsd near 0.32 V
XMCP vcp vcp cp_top vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ cascode unit
XMCPB cp_top vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ W/L trimmed for 0.3 V at tt
XMCPC vcp vcn cp_mid vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ cascode unit
XMCPN cp_mid ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sink unit

* CMFB reference, one load unit and one cascode unit at 5 uA
XMRL ref_mid cmfb_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ load unit
XMRC cmfb_ref vcp ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ cascode unit
XMRNC cmfb_ref vcn rn_mid vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ cascode unit
XMRN rn_mid ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sink unit

* tail, 20 units, 125 uA at full bias, L = 2 so the current holds as the tail node moves
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 as=58 ad=58 ps=411.6 pd=411.6 ; 20 units

* input pair, 12 fingers of 20 x 1 a side, bulk on the tail
* 240 um2 a side holds the pair's sigma(Vos) to 1.3 mV, which the first OTA multiplies by 1 + K
XMIP foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 as=69.6 ad=69.6 ps=486.96 pd=486.96 ; 12 units
XMIN foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 as=69.6 ad=69.6 ps=486.96 pd=486.96 ; 12 units

* sinks, 16 units, L = 6 so their gm, and their share of the offset, is below the pair's
XMSP foldp ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=6 nf=16 as=18.56 ad=18.56 ps=137.28 pd=137.28 ; 16 units
XMSN foldn ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=6 nf=16 as=18.56 ad=18.56 ps=137.28 pd=137.28 ; 16 units

* NMOS cascodes, W/L = 12 keeps the folding pole above 200 MHz, L = 2 for output resistance
XMNCP outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=6.96 ad=6.96 ps=49.16 pd=49.16 ; 2 units
XMNCN outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=6.96 ad=6.96 ps=49.16 pd=49.16 ; 2 units

* PMOS cascodes, 6 units a side, L = 3 for output resistance
XMPCP outp vcp loadp vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 as=20.88 ad=20.88 ps=147.48 pd=147.48 ; 6 units
XMPCN outn vcp loadn vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 as=20.88 ad=20.88 ps=147.48 pd=147.48 ; 6 units

* loads on the CMFB node, 6 units a side, W/L = 24 at L = 2
* The larger area and lower gm keep the loads' share of the offset under 0.7 mV at a Vsd,sat near 0.21 V.
XMLP loadp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48 ; 6 units
XMLN loadn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48 ; 6 units

* CMFB sense, 100 fF a side in two 50 fF units
XCCCP1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
XCCCP2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
XCCCN1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
XCCCN2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* CMFB bank a, 35 fF a side, on the outputs in phase 1 and refreshed in phase 2
* Each bank unit loads its output like 1/(2 C fclk), 3.6 Mohm in the fast range, so the bank is
* kept small for gain. At 25 fF the settling at ss_cold rose to 0.09%.
* minimum lvt switches
XCSAP1 sap_top sap_bot sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCSAN1 san_top san_bot sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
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
XCSBP1 sbp_top sbp_bot sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCSBN1 sbn_top sbn_bot sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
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
