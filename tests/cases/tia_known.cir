* behavioural TIA core with a known loop gain, for the loop measurement checks
.param gm=1m fp=300meg gcm=0.5m fcm=100meg ro=1e7 rsense=500k rf=50k cf=0.659p ccm=5f
.param ibias=10u vocm_level=0.9

* bias stand-in with a set TIA bias current and output common mode
.subckt bias_blocks vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out
Iib vdd ib_tia {ibias}
Iota1 vdd ib_ota1 {ibias}
Iota2 vdd ib_ota2 {ibias}
Iz vdd iz_mix 10u
Vocm vocm_tia vss {vocm_level}
Rin vcm_in vss 1meg
Rout vcm_out vss 1meg
.ends bias_blocks

* level-1 stand-in for the diodes that load the unused bias outputs
.model nstand nmos level=1 vto=0.4 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 as=0 ad=0 ps=0 pd=0
Msky130_fd_pr__nfet_01v8 d g s b nstand w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt tia_core vdd vss inp inn outp outn ib vocm cmout cmin
Rib ib vss 10k
Ed d vss inp inn 1
Rp d df 1k
Cp df vss {1/(6.283185307*1k*fp)}
Bp vss outp I = -gm*v(df)/2
Bn vss outn I = gm*v(df)/2
Rop outp vocm {ro}
Ron outn vocm {ro}
Rsp outp cmout {rsense}
Rsn outn cmout {rsense}
Ec e vss cmin vocm 1
Ccm cmin vss {ccm}
Rc e ef 1k
Cc ef vss {1/(6.283185307*1k*fcm)}
Bcp outp vss I = gcm*v(ef)
Bcn outn vss I = gcm*v(ef)
.ends tia_core
.subckt tia_feedback outp outn pd pdd vss
Rfp outp pd {rf}
Cfp outp pd {cf}
Rfn outn pdd {rf}
Cfn outn pdd {cf}
.ends tia_feedback
.subckt tia vdd vss pd pdd outp outn ib vocm
Xcore vdd vss pd pdd outp outn ib vocm cm cm tia_core
Xfb outp outn pd pdd vss tia_feedback
.ends tia
