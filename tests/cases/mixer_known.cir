* known mixer stand-in: differential gain of 0.9 with one pole at 60 kHz, output common mode 1.45 V
.param gain=0.9 fpole=60k
Vcm cm 0 0.9
Vin inp_s cm DC 0 AC 0.5
Ein inn_s cm inp_s cm -1
Rsp inp_s inp 100
Rsn inn_s inn 100
Eo od 0 inp inn {gain}
Ro od of 1k
Co of 0 {1/(6.283185307*1k*fpole)}
Ep outp oc of 0 0.5
En outn oc of 0 -0.5
Voc oc 0 1.45
