* behavioural TIA and bias, noisy only in the feedback resistors and, with gshot, the bias diode
.temp 27
.param gm=10m fp=1g ro=1e7 rf=50k cf=0.659p
.param itia_fast=10u itia_slow=2.5u gshot=0

* bias stand-in, TIA current set by the range pin, noiseless
.subckt bias_blocks vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out
Bib vdd ib_tia I = v(speed) > 0.9 ? itia_fast : itia_slow
Iota1 vdd ib_ota1 10u
Iota2 vdd ib_ota2 10u
Iz vdd iz_mix 10u
Vocm vocm_tia vss 0.9
Rin vcm_in vss 1meg noisy=0
Rout vcm_out vss 1meg noisy=0
.ends bias_blocks

* level-1 stand-in for the diodes that load the unused bias outputs
.model nstand nmos level=1 vto=0.4 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 as=0 ad=0 ps=0 pd=0
Msky130_fd_pr__nfet_01v8 d g s b nstand w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8

* The bias current flows in a diode, and gshot turns the diode's shot-noise voltage,
* n Vt sqrt(2q/I), into an input current, so a case can tell which bias each range ran on.
.model dshot d n=1
.subckt tia_core vdd vss inp inn outp outn ib vocm cmout cmin
Dib ib vss dshot
Cac ib ibac 1u
Rac ibac vss 100meg noisy=0
Gshot inp vss ibac vss {gshot}
Ed d vss inp inn 1
Rp d df 1k noisy=0
Cp df vss {1/(6.283185307*1k*fp)}
Bp vss outp I = -gm*v(df)/2
Bn vss outn I = gm*v(df)/2
Rop outp vocm {ro} noisy=0
Ron outn vocm {ro} noisy=0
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
