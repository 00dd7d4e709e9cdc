* known power-up waveforms: exponential settling of the output, the references and the bias
.param tramp=5u tstop=200u fc=200k level=0.32 tau=4u bump=0 drift=0
Bvo vo 0 V = 0.02*sin(2*pi*fc*time) + level*(1 - exp(-time/tau))
+ + (time > 60u && time < 65u ? bump*level : 0) + drift*time
Bp outp 0 V = 0.9 + v(vo)/2
Bn outn 0 V = 0.9 - v(vo)/2

* references and bias current on the nets that the channel uses
.subckt gophase
Bvcm vcm_out 0 V = 0.9*(1 - exp(-time/2u))
Bvocm vocm_tia 0 V = time < 5u ? 0 : 1.0*(1 - exp(-(time - 5u)/3u))
.ends gophase
Xdut gophase
Bib ib 0 V = 10u*(1 - exp(-time/1u))
Rib ib 0 1meg

* timing carried into .control
Vramp nramp 0 {tramp}
Vstop nstop 0 {tstop}
Vfc nfc 0 {fc}
