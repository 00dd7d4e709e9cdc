* behavioural OTA with a known loop gain, for the loop measurement checks
* gm scales with v(ib)/0.5 V and the CMFB gain with its cube, so a test can set either loop apart
.param gm0=1m fp=100meg gcm=0.2m fcm=200meg ro=1e7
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
