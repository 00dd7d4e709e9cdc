* known dark output: a 3 mV offset under a carrier-rate ripple
.param offset=3m
Bp outp 0 V = 0.9 + offset/2 + 0.01*sin(6.283185307*200k*time)
Bn outn 0 V = 0.9 - offset/2
