* gophase channel bias mirrors
.subckt chbias vdd vss speed igm iz ib_tia ib_ota1 ib_ota2 iz_mix

* Mirror the constant-gm reference
* The bias cell's sink pulls two 2.5 uA units out of igm, so every PMOS below is a copy of one unit
XMG igm igm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; two units, the channel's own diode

* Buffer the speed input with minimum inverters
XMI1P speed_bar speed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI1N speed_bar speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI2P speed_buf speed_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI2N speed_buf speed_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Switch the slow-range legs
* The mirror gates are switched, not the drains, because a drain switch has too little V_SG at 1.62 V
XMTN igm speed_buf pbias_switched vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pass, carries no DC current
XMTP igm speed_bar pbias_switched vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pass, lvt so it conducts at ss cold
XMTOFF pbias_switched speed_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; parks the legs off

* Source the TIA bias
XMTIA0 ib_tia igm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMTIA ib_tia pbias_switched vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74 ; 3 units

* Source the first OTA bias
XMOTA10 ib_ota1 igm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 1.25 units, 3.1 uA left in the slow range
XMOTA1 ib_ota1 pbias_switched vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=3 as=4.35 ad=4.35 ps=31.74 pd=31.74 ; 3.75 units, 12.5 uA in all for gm against the CMFB bank load

* Source the second OTA bias
XMOTA20 ib_ota2 igm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 1.25 units, 3.1 uA left in the slow range
XMOTA2 ib_ota2 pbias_switched vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=3 as=4.35 ad=4.35 ps=31.74 pd=31.74 ; 3.75 units, 12.5 uA in all for gm against the CMFB bank load

* Mirror I_Z into the mixer
* The bias cell's sink pulls half of I_Z out of iz
XMZ iz iz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; 2 units
XMIZ iz_mix iz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32 ; 4 units, all of I_Z

* Add wire loads
Cwigm igm vss 5f
Cwpbias_switched pbias_switched vss 8f
Cwiz iz vss 3f
.ends chbias
