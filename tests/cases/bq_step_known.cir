* known second-order low-pass in place of the biquad array, with the bench's input step
.param k=2 q=0.707 f0=40k fclk=4meg tstep=2u vstep=0.1 lval=1m
.param cval={1/((6.283185307*f0)^2*lval)} rval={sqrt(lval/cval)/q}
Vip inp 0 PWL(0 1.45 {tstep} 1.45 {tstep+1n} {1.45+vstep/2})
Vin inn 0 PWL(0 1.45 {tstep} 1.45 {tstep+1n} {1.45-vstep/2})

* K and the second-order pair
Ek a 0 inp inn {k}
Rs a b {rval}
Ls b c {lval}
Cs c 0 {cval}

Ep outp oc c 0 0.5
En outn oc c 0 -0.5
Voc oc 0 0.9

* timing for the measurement
Vfclk nfclk 0 {fclk}
Vts nts 0 {tstep}
