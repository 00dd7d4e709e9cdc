* mixer gain and load pole
Vdd vdd 0 {vdd}
Iz vdd iz 10u
Vref ref 0 {vdd}
Vcm cm 0 {0.9*vdd/1.8}
Vin inp_s cm DC 0 AC 0.5
Ein inn_s cm inp_s cm -1
Rsp inp_s inp 100
Rsn inn_s inn 100
Xmix vdd 0 inp inn ref outp outn iz mixer
* biquad input, the clocked C_g as its mean resistance at 4 MHz
Rcg outp outn 2.5meg
Cgp outp 0 0.2p
Cgn outn 0 0.2p
.control
set num_threads=1
.include mixer_measure.inc
.endc
.end
