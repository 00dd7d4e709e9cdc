* known supply rejection waveform: 96 dBohm, a shift at fc and at twice fc that follows the phase, a sine at fclk/100
.param fc=200k t1=40u tseg=45u tavg=5u tf0=25u dist=50m gain=63095.73 dark=0.01 sign=1 drift=4u
.param offset1=20u swing1=100u angle1=30 offset2=-30u swing2=50u angle2=200 offset0=10u swing0=200u
.func inside(start, stop) {time > start && time <= stop ? 1 : 0}
.func stretch(k) {inside(t1 + k*tseg, t1 + (k + 1)*tseg)}
.func shift(offset, swing, angle, phase) {offset + swing*cos((phase - angle)*pi/180)}
Bvo vo 0 V = dark + sign*(time > t1 ? 0.5e-6*gain : 0)
+ + stretch(1)*shift(offset1, swing1, angle1, 0) + stretch(2)*shift(offset1, swing1, angle1, 120)
+ + stretch(3)*shift(offset1, swing1, angle1, 240) + stretch(4)*shift(offset2, swing2, angle2, 0)
+ + stretch(5)*shift(offset2, swing2, angle2, 120) + stretch(6)*shift(offset2, swing2, angle2, 240)
+ + inside(t1 + 7*tseg, t1 + 8*tseg + tf0)*(offset0 + swing0*sin(2*pi*time/tf0))
+ + (time > t1 + tseg ? drift/2 : 0) + (time > t1 + 8*tseg + tf0 ? drift/2 : 0)
+ + (time > t1 ? 1m*sin(2*pi*fc*time + 0.4) + 0.5m*cos(4*pi*fc*time + 1.1) : 0)
Bp outp 0 V = 0.9 + v(vo)/2
Bn outn 0 V = 0.9 - v(vo)/2

* timing and disturbance carried into .control
Vt1 nt1 0 {t1}
Vseg nseg 0 {tseg}
Vf0 ntf0 0 {tf0}
Vtav ntav 0 {tavg}
Vdist ndist 0 {dist}
