* TIA noise bench body

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* drive the range pin through 10 kohm
Vspd spds 0 dc {vdd}
Rspd spds speed 10k

* bias the TIA from its bias cell, unused outputs loaded by their diodes
Xbias vdd 0 speed ibs ib1 ib2 iz vocm vcmi vcmo bias_blocks
XMd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMdz iz iz 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

Vib ibs ib 0
Xtia vdd 0 pd pdd outp outn ib vocm tia
Cpd pd 0 2p
Cpdd pdd 0 2p
Iph pd 0 dc 0 ac 1
Cloadp outp 0 50f
Cloadn outn 0 50f

* check the thermal noise of the poly model on a lone feedback network
Iref 0 rn dc 1u ac 1
Xref rn 0 0 0 0 tia_feedback

.control
set num_threads=1

* read the lone resistor at 1 uA, then its noise at 100 kHz
op
let rref = v(rn)/1u
noise v(rn) Iref lin 2 100k 101k

* run the fast range at the fast carrier
* Keep the TIA current and VOCM of each range, because a bias cell left in its zero-current
* state also gives an operating point, and its noise must not be printed.
op
let ib_ua = i(vib)*1e6
let vocm_v = v(vocm)
set ib_fast = $&ib_ua
set vocm_fast = $&vocm_v
noise v(outp,outn) Iph lin 2 200k 201k

* run the slow range at the slow carrier
alter Vspd dc=0
op
let ib_ua = i(vib)*1e6
let vocm_v = v(vocm)
set ib_slow = $&ib_ua
set vocm_slow = $&vocm_v
noise v(outp,outn) Iph lin 2 25k 25.1k

* compare the resistor with 4kTR, then refer the TIA noise to the photocurrent
let ratio = noise1.onoise_spectrum[0] / sqrt(4*1.380649e-23*(273.15 + $temp)*op1.rref)
let in_fast = noise3.inoise_spectrum[0]*1e12
let in_slow = noise5.inoise_spectrum[0]*1e12
echo "rf_noise_ratio = $&ratio"
echo "TIA bias $ib_fast uA and VOCM $vocm_fast V fast, $ib_slow uA and $vocm_slow V slow"
if (ratio gt 0.95) and (ratio lt 1.05)
  if ($ib_fast gt 5) and ($ib_slow gt 1) and ($ib_slow lt 5) and ($vocm_fast gt 0.5) and ($vocm_slow gt 0.5)
    echo "in_fast_pa = $&in_fast"
    echo "in_slow_pa = $&in_slow"
  else
    echo "the bias cell did not reach its fast and slow TIA currents"
  end
else
  echo "the feedback resistor shows no thermal noise in .noise"
end
.endc
