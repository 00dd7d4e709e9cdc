* Biquad capacitor array and switches
.subckt bq_array vdd vss inp inn x1p x1n v1p v1n x2p x2n outp outn vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a p2ab

* C_g input branch
Xgin inp inn x1p x1n vcm_in p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss bq_gin

* C_a, first to second integrator, 1 unit a side (A = 1/16)
* v1p is sampled in phase 2 and its charge is drawn from x2p in phase 1, which raises outn, so vo
* falls with v1 of the period before. This is the loop's one inversion.
Xsa1 v1p abp p2 p2b vdd vss bq_tgm
Xsa2 v1n abn p2 p2b vdd vss bq_tgm
Xsa3 abp vcm_out p1 p1b vdd vss bq_tgm
Xsa4 abn vcm_out p1 p1b vdd vss bq_tgm
Xsa5 atp vcm_in p2a p2ab vdd vss bq_tg
Xsa6 atn vcm_in p2a p2ab vdd vss bq_tg
Xsa7 atp x2p p1a p1ab vdd vss bq_tg
Xsa8 atn x2n p1a p1ab vdd vss bq_tg
XCap atp abp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCan atn abn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* C_c, output to first integrator, 1 unit a side (C = 1/16, f0 = fclk/100 with A)
* outp pushes C_c (outp - vcm_out) into x1p during phase 1, as the second OTA settles, which
* lowers v1n, so v1 rises with the new vo.
* With C_a inverting, the loop of the two integrators is negative and resonates.
Xsc1 outp cbp p1 p1b vdd vss bq_tgm
Xsc2 outn cbn p1 p1b vdd vss bq_tgm
Xsc3 cbp vcm_out p2 p2b vdd vss bq_tgm
Xsc4 cbn vcm_out p2 p2b vdd vss bq_tgm
Xsc5 ctp x1p p1a p1ab vdd vss bq_tg
Xsc6 ctn x1n p1a p1ab vdd vss bq_tg
Xsc7 ctp vcm_in p2a p2ab vdd vss bq_tg
Xsc8 ctn vcm_in p2a p2ab vdd vss bq_tg
XCcp ctp cbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcn ctn cbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* C_e damping, unswitched from outp to x1p, 22 units a side (Q = 0.711, 23 units give 0.68)
* It acts with the sign of C_c on each change of vo, so the loop through C_a damps the resonance.
* It stays unswitched so that the first OTA's offset is not sampled onto it each period, which
* would multiply that offset by (C_g + C_c + C_e)/C_c at the output.
XCep1 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep2 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep3 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep4 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep5 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep6 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep7 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep8 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep9 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep10 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep11 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep12 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep13 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep14 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep15 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep16 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep17 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep18 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep19 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep20 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep21 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCep22 x1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen1 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen2 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen3 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen4 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen5 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen6 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen7 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen8 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen9 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen10 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen11 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen12 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen13 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen14 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen15 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen16 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen17 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen18 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen19 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen20 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen21 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCen22 x1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* C_d, first integrator feedback, 16 units a side (f0 = fclk/100)
XCdp1 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn1 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp2 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn2 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp3 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn3 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp4 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn4 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp5 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn5 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp6 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn6 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp7 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn7 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp8 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn8 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp9 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn9 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp10 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn10 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp11 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn11 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp12 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn12 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp13 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn13 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp14 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn14 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp15 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn15 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp16 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn16 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* C_b, second integrator feedback, 16 units a side
XCbp1 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn1 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp2 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn2 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp3 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn3 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp4 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn4 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp5 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn5 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp6 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn6 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp7 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn7 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp8 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn8 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp9 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn9 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp10 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn10 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp11 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn11 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp12 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn12 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp13 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn13 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp14 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn14 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp15 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn15 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbp16 x2n outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCbn16 x2p outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends bq_array

* C_g input branch, 2 units a side (K = C_g/C_c = 2)
* The model bench loads the mixer with this same branch.
.subckt bq_gin inp inn x1p x1n vcm_in p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss
* Sample the mixer output in phase 2 and short the bottom plates in phase 1, so that only
* differential charge reaches the integrator and the mixer's common mode stays behind.
Xsg1 inp gbp p2 p2b vdd vss bq_tg
Xsg2 inn gbn p2 p2b vdd vss bq_tg
Xsg3 gbp gbn p1 p1b vdd vss bq_tg
Xsg4 gtp vcm_in p2a p2ab vdd vss bq_tg
Xsg5 gtn vcm_in p2a p2ab vdd vss bq_tg
Xsg6 gtp x1p p1a p1ab vdd vss bq_tg
Xsg7 gtn x1n p1a p1ab vdd vss bq_tg
XCgp1 gtp gbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCgp2 gtp gbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCgn1 gtn gbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCgn2 gtn gbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends bq_gin

* switch for the top plates and the mixer side
.subckt bq_tg a b g gb vdd vss
XMn a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; near 2 kohm, tau well under 1 ns on 200 fF
XMp a gb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; passes the mixer common mode near vdd
.ends bq_tg

* switch for bottom plates near mid-rail
* Both devices are lvt, because at ss_cold and 1.62 V a standard pair barely conducts at 0.8 V and
* left C_c and C_a short of their reset at 4 MHz, which raised the filter gain by 1.5 dB.
.subckt bq_tgm a b g gb vdd vss
XMn a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 2 kohm at 0.8 V, ss_cold
XMp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends bq_tgm
