* known column waveforms: victims 1, 3 and 4 at 96 dBohm, aggressor 2 at 92 dBohm, 1.2 mA supply
.param fc=200k t1=40u t2=80u t3=120u t4=160u tavg=10u vic=0.5e-6 agg=5e-6
.param g1=63095.73 g2=39810.72 g3=63095.73 g4=63095.73 taus=1u taua=3u idd=1.2m stuck4=0
.param x1=-5.0119e-4 x3=2.5119e-4 x4=1e-4 d1=1e-4 d3=-1.5849e-4 d4=0
.param h1=0 h3=0 h4=0 tau1=4u tau3=1u tau4=2u

* step every output just after t4
* The checks run past t4, so a level taken at the end of the run instead of t4 shows.
Bj jump 0 V = time > t4 + 1u ? 0.1 : 0

* supply, with 1 mA more outside the measured span
Vdd vdd 0 1.8
Rload vdd 0 {1.8/idd}
Bextra vdd 0 I = (time < t1 - tavg || time > t4 + 1u) ? 1m : 0

* aggressor tone settling from t2 and decaying from t3
* Every level settles smoothly, so that no step falls on the end of an averaging window.
Bs shape 0 V = time < t2 ? 0 : time < t3 ? 1 - exp(-(time - t2)/taus) : exp(-(time - t3)/taua)
Br rise 0 V = time < t1 ? 0 : 1 - exp(-(time - t1)/taus)
Bv2 vo2 0 V = -0.02 + g2*agg*v(shape) + 0.02*sin(2*pi*fc*time + 2) + v(jump)

* victims: tone from t1, cross-talk, linear drift and an overrange block that decays from t3
Bv1 vo1 0 V = 0.01 + g1*vic*v(rise) + x1*g2*agg*v(shape) + d1*g2*agg*(time - t2)/(t4 - t2)
+ + h1*(time < t2 + 10u ? 0 : time < t3 ? 1 : exp(-(time - t3)/tau1)) + 0.02*sin(2*pi*fc*time + 1) + v(jump)
Bv3 vo3 0 V = -0.005 + g3*vic*v(rise) + x3*g2*agg*v(shape) + d3*g2*agg*(time - t2)/(t4 - t2)
+ + h3*(time < t2 + 10u ? 0 : time < t3 ? 1 : exp(-(time - t3)/tau3)) + 0.02*sin(2*pi*fc*time + 3) + v(jump)
Bv4 vo4 0 V = stuck4 > 0.5 ? 0.3 : 0.002 + g4*vic*v(rise) + x4*g2*agg*v(shape) + d4*g2*agg*(time - t2)/(t4 - t2)
+ + h4*(time < t2 + 10u ? 0 : time < t3 ? 1 : exp(-(time - t3)/tau4)) + 0.02*sin(2*pi*fc*time + 4) + v(jump)

* differential outputs
Bp1 outp1 0 V = 0.9 + v(vo1)/2
Bn1 outn1 0 V = 0.9 - v(vo1)/2
Bp2 outp2 0 V = 0.9 + v(vo2)/2
Bn2 outn2 0 V = 0.9 - v(vo2)/2
Bp3 outp3 0 V = 0.9 + v(vo3)/2
Bn3 outn3 0 V = 0.9 - v(vo3)/2
Bp4 outp4 0 V = 0.9 + v(vo4)/2
Bn4 outn4 0 V = 0.9 - v(vo4)/2

* timing nodes
Vt1 nt1 0 {t1}
Vt2 nt2 0 {t2}
Vt3 nt3 0 {t3}
Vt4 nt4 0 {t4}
Vtav ntav 0 {tavg}
Vfc nfc 0 {fc}
Vvic nvic 0 {vic}
Vagg nagg 0 {agg}
