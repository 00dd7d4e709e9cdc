* known second-order low-pass in place of the biquad, with the bench's four tones
.param k=2 q=0.7 f0=40k fextra=1g fclk=4meg fbase=20k tsettle=40u vdc=0.05 vtone=0.04 lval=1m
.param cval={1/((6.283185307*f0)^2*lval)} rval={sqrt(lval/cval)/q}
Bdiff vd 0 V = vdc + vtone*(sin(6.283185307*fbase*time) + cos(2*6.283185307*fbase*time)
+ + sin(3*6.283185307*fbase*time) + cos(4*6.283185307*fbase*time))
Bip inp 0 V = 1.45 + v(vd)/2
Bin inn 0 V = 1.45 - v(vd)/2

* K and the second-order pair
Ek a 0 inp inn {k}
Rs a b {rval}
Ls b c {lval}
Cs c 0 {cval}

* a third pole at fextra, out of the way unless a case sets it
Ex d 0 c 0 1
Rx d e 1k
Cx e 0 {1/(6.283185307*1k*fextra)}

Ep outp oc e 0 0.5
En outn oc e 0 -0.5
Voc oc 0 0.9

* tone plan for the measurement
Vfclk nfclk 0 {fclk}
Vfbase nfbase 0 {fbase}
Vtsettle ntsettle 0 {tsettle}
