* known settling of two integrators: 1 mV updates, one larger update at cycle 30
.param fclk=4meg tstep=2u tauwide=16n taunarrow=16n big=30
.param firstwide=16n firstnarrow=16n firstbig=30 firstscale=0.5
Vdd vdd 0 1.8
Vp1a p1a 0 PULSE(0 1.8 10n 0.3n 0.3n 120n 250n)
Vp2a p2a 0 PULSE(0 1.8 136n 0.3n 0.3n 107n 250n)
Bn n 0 V = floor((time - 10n)/250n)
Bx x 0 V = time - 10n - v(n)*250n
Bvo vo 0 V = 1m*(v(n) + (v(n) > big ? 1 : 0)) + (v(n) == big ? 2m : 1m)*(1 - exp(-v(x)/(v(n) == big ? tauwide : taunarrow)))
Bp outp 0 V = 0.9 + v(vo)/2
Bm outn 0 V = 0.9 - v(vo)/2
Bvf vf 0 V = firstscale*(1m*(v(n) + (v(n) > firstbig ? 1 : 0)) + (v(n) == firstbig ? 2m : 1m)*(1 - exp(-v(x)/(v(n) == firstbig ? firstwide : firstnarrow))))
Bfp v1p 0 V = 0.9 + v(vf)/2
Bfm v1n 0 V = 0.9 - v(vf)/2
Vts nts 0 {tstep}
Vfclk nfclk 0 {fclk}
