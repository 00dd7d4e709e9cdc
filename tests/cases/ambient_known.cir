* known ambient-light waveform: 96 dBohm at the tone, a carrier ripple 20 dB under the baseband
.param fc=200k t1=80u t2=140u tavg=20u idc=3u gain=63095.73 ambient=-0.002 sign=1 riprel=0.1
Bvo vo 0 V = ambient + (time > t1 ? sign*0.5e-6*gain*(1 + riprel*sin(2*pi*fc*time + 0.3))
+ + 0.3*sign*0.5e-6*gain*cos(4*pi*fc*time + 0.7) : 0)
Bp outp 0 V = 0.9 + v(vo)/2
Bn outn 0 V = 0.9 - v(vo)/2

* timing and ambient DC carried into .control
Vt1 nt1 0 {t1}
Vt2 nt2 0 {t2}
Vtav ntav 0 {tavg}
Vfc nfc 0 {fc}
Vidc nidc 0 {idc}
