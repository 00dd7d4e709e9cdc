* behavioural OTA with a known loop gain, for the loop measurement checks
* gm scales with v(ib)/0.5 V and the CMFB gain with its cube, so a test can set either loop apart
.param gm0=1m fp=100meg gcm=0.2m fcm=200meg ro=1e7 ibias=12.5u

* stand-ins for the bias cell and the kit's NMOS of the bias diodes
.model nstand nmos level=1 vto=0.4 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 as=0 ad=0 ps=0 pd=0
M1 d g s b nstand w={w*nf*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8
.subckt bias_blocks vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out
Iot vdd ib_tia 10u
Bo1 vdd ib_ota1 I = v(speed) > 0.9 ? ibias : ibias/4
Bo2 vdd ib_ota2 I = v(speed) > 0.9 ? ibias : ibias/4
Iz vdd iz_mix 10u
Vt vocm_tia vss 1.0
Vi vcm_in vss 0.55
Vo vcm_out vss 0.9
.ends bias_blocks

.subckt bq_ota vdd vss inp inn outp outn ib vcm p1 p1b p2 p2b
Rib ib vss 50k
Ed d vss inp inn 1
Rp d df 1k
Cp df vss {1/(6.283185307*1k*fp)}
Bp vss outp I = gm0*v(ib)/0.5*v(df)/2
Bn vss outn I = -gm0*v(ib)/0.5*v(df)/2
Rop outp vcm {ro}
Ron outn vcm {ro}
* common-mode sense and correction
Csp outp cmfb 50f
Csn outn cmfb 50f
Cg cmfb vss 100f
Vref cmfb_ref vss 0.9
Ec e vss cmfb cmfb_ref 1
Rc e ef 1k
Cc ef vss {1/(6.283185307*1k*fcm)}
Bcp outp vss I = gcm*(v(ib)/0.5)^3*v(ef)
Bcn outn vss I = gcm*(v(ib)/0.5)^3*v(ef)
.ends bq_ota
