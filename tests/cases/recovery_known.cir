* known recovery waveform: a settling step, a clipped excursion and a ringing return
.param v1=0.32 ton=10u taus=4u ta=60u tb=80u tauo=5u dir=1 eo=130u ps=5u
Bvo vo 0 V = 0.02*sin(2*pi*200k*time)
+ + (time < ton ? 0 : time < ta ? v1*(1 - exp(-(time - ton)/taus))
+ : time < ta + 1u ? v1 : time < tb ? v1 + dir*0.28 : time < 130u ? v1 + dir*0.28*exp(-(time - tb)/tauo)
+ : time < 131u ? v1 : time < 140u ? 1.10*v1 : time < 150u ? 1.05*v1 : time < 160u ? v1 : time < 165u ? 0.97*v1 : v1)
Bp outp 0 V = 0.9 + v(vo)/2
Bn outn 0 V = 0.9 - v(vo)/2

* events: input back, end of the window, end of the reference period, carrier period
Vbs back_settle 0 {ton}
Ves end_settle 0 {ta}
Vrs ref_settle 0 {ta}
Vps period_settle 0 {ps}
Vbo back_overrange 0 {tb}
Veo end_overrange 0 {eo}
Vro ref_overrange 0 {ta}
Vpo period_overrange 0 5u
Vbr back_ringing 0 140u
Ver end_ringing 0 200u
Vrr ref_ringing 0 130u
Vpr period_ringing 0 5u
