* behavioural TIA core with a known loop gain, for the loop measurement checks
.param gm=1m fp=300meg gcm=0.5m fcm=100meg ro=1e7 rsense=500k rf=50k cf=0.659p ccm=5f
.subckt tia_core vdd vss inp inn outp outn ib vocm cmout cmin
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
.subckt tia_feedback out in vss
Rf out in {rf}
Cf out in {cf}
.ends tia_feedback
.subckt tia vdd vss pd pdd outp outn ib vocm
Xcore vdd vss pd pdd outp outn ib vocm cm cm tia_core
Xfbp outp pd vss tia_feedback
Xfbn outn pdd vss tia_feedback
.ends tia
