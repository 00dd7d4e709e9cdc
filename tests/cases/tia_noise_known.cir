* behavioural TIA core whose only noise is the two feedback resistors
.temp 27
.param gm=10m fp=1g ro=1e7 rf=50k cf=0.659p
.subckt tia_core vdd vss inp inn outp outn ib vocm cmout cmin
Ed d vss inp inn 1
Rp d df 1k noisy=0
Cp df vss {1/(6.283185307*1k*fp)}
Bp vss outp I = -gm*v(df)/2
Bn vss outn I = gm*v(df)/2
Rop outp vocm {ro} noisy=0
Ron outn vocm {ro} noisy=0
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
