* TIA input-referred current noise

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vocm vocm 0 dc 0.9 pwl(0 0 10u 0.9)
Iib vdd ib 10u
Xtia vdd 0 pd pdd outp outn ib vocm tia
Cpd pd 0 2p
Cpdd pdd 0 2p
Iph pd 0 dc 0 ac 1
Cloadp outp 0 50f
Cloadn outn 0 50f

* check the thermal noise of the poly model on a lone feedback network
Iref 0 rn dc 1u ac 1
Xref rn 0 0 tia_feedback

.control
set num_threads=1

* read the lone resistor at 1 uA, then its noise at 100 kHz
op
let rref = v(rn)/1u
noise v(rn) Iref lin 2 100k 101k

* run fast bias at the fast carrier
noise v(outp,outn) Iph lin 2 200k 201k

* run slow bias at the slow carrier
alter Iib dc=2.5u
noise v(outp,outn) Iph lin 2 25k 25.1k

* compare the resistor with 4kTR, then refer the TIA noise to the photocurrent
let ratio = noise1.onoise_spectrum[0] / sqrt(4*1.380649e-23*(273.15 + $temp)*op1.rref)
let in_fast = noise3.inoise_spectrum[0]*1e12
let in_slow = noise5.inoise_spectrum[0]*1e12
echo "rf_noise_ratio = $&ratio"
if (ratio gt 0.95) and (ratio lt 1.05)
  echo "in_fast_pa = $&in_fast"
  echo "in_slow_pa = $&in_slow"
else
  echo "the feedback resistor shows no thermal noise in .noise"
end
.endc

.end
