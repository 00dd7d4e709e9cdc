* Gilbert-cell mixer
.subckt mixer vdd vss inp inn ref outp outn iz

* tail mirror, 1:1 from I_Z
* The quad commutates tail mismatch to fc, so the tails are sized for headroom, not match.
XMd iz iz vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; W/L 16, V_DSAT 0.06 to 0.11 V over the corners
XMt1 s1 iz vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; s2 falls to 0.22 V at the 10 uA peak
XMt2 s2 iz vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* degenerated input pair, density replicated by the VOCM_TIA diode in bias
XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58 ; wide for a low V_GS, so VOCM_TIA fits at ss_cold
XM2 d2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
XRs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=155 ; R_s + 2/gm = 2 R_L sets G_mix near 1

* switching quad
* The conducting device's drain sits 0.6 V below its gate at the peak, so its V_GS - V_DSAT
* must exceed 0.6 V at 125 C. Standard V_T does that with its body effect, where lvt does not.
XM3 outn lo d1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; wide to lift the pair drains at ss cold, L 0.2 clear of the roll-off at 0.15
XM4 outp lo d2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM5 outp lob d1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6 outn lob d2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* poly loads, 0.35 V drop at I_T, three times minimum area for offset
XRlp vdd outp vss sky130_fd_pr__res_high_po w=2 l=214 ; 35 kohm
XRln vdd outn vss sky130_fd_pr__res_high_po w=2 l=214

* load capacitance across the outputs, pole near 69 kHz
* Place the units in anti-parallel so that each side carries the same bottom plate.
XCl1 outp outn sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCl2 outn outp sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCl3 outp outn sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCl4 outn outp sky130_fd_pr__cap_mim_m3_1 w=64 l=64
Cbp1 outn vss 0.8p
Cbp2 outp vss 0.8p

* phase splitter
Xs1 ref r1 vdd vss mixer_inv
Xs2 r1 r2 vdd vss mixer_inv
Xs3 r2 r3 vdd vss mixer_inv ; balances the load on r1 and r2
Xlo r1 lo vdd vss mixer_lodrv
Xlob r2 lob vdd vss mixer_lodrv

* wire loads
Cw1 d1 vss 3f
Cw2 d2 vss 3f
Cw3 lo vss 5f
Cw4 lob vss 5f
Cw5 s1 vss 3f
Cw6 s2 vss 3f
.ends mixer

* splitter inverter
.subckt mixer_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends mixer_inv

* LO driver, fast rise and slow fall so that LO and LOB cross high
.subckt mixer_lodrv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-down
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=7.16 pd=7.16
.ends mixer_lodrv
