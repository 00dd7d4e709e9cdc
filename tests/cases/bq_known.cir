* known second-order low-pass in place of the biquad: DC gain 2, Q 0.7, f0 40 kHz
.param k=2 q=0.7 f0=40k vin=0.1 t1=60u lval=1m
.param cval={1/((6.283185307*f0)^2*lval)} rval={sqrt(lval/cval)/q}
Bdiff vd 0 V = time < t1 ? vin : vin*sin(6.283185307*f0*(time - t1))
Bip inp 0 V = 1.45 + v(vd)/2
Bin inn 0 V = 1.45 - v(vd)/2
Ek a 0 inp inn {k}
Rs a b {rval}
Ls b c {lval}
Cs c 0 {cval}
Ep outp oc c 0 0.5
En outn oc c 0 -0.5
Voc oc 0 0.9
