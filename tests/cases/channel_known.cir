* known channel waveform: 10 mV dark, 96 dBohm, sum term 40 dB and carrier ripple 60 dB down, 1 mA supply
.param fc=200k t1=80u t2=140u t3=200u tavg=20u sign=1 sumrel=0.01 riprel=0.001 dark=0.01
Vdd vdd 0 1.8
Rload vdd 0 1.8k
Bvo vo 0 V = dark + sign*(time > t1 ? (time > t2 ? 5e-6 : 0.5e-6) : 0)*63095.73*(1 + (time > t2 ? sumrel*cos(4*pi*fc*time + 0.7) + riprel*sin(2*pi*fc*time + 0.3) : 0))
Bp outp 0 V = 0.9 + v(vo)/2
Bn outn 0 V = 0.9 - v(vo)/2
Vt1 nt1 0 {t1}
Vt2 nt2 0 {t2}
Vt3 nt3 0 {t3}
Vtav ntav 0 {tavg}
Vfc nfc 0 {fc}
