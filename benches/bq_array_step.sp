* biquad array alone, DC gain from a short input step
.param fclk=4meg tstep=2u vstep=0.1

* supply and references at the bias cell's levels
Vdd vdd 0 {vdd}
Vcmo vcm_out 0 {vdd/2}
Vcmi vcm_in 0 0.55

* ideal phases, 7 ns apart, each advanced phase falling 2 ns before its phase
* Phase 2 is high at the start, so that every plate has a DC path at the operating point.
Vp2 p2 0 PULSE({vdd} 0 116n 1n 1n 132n {1/fclk})
Vp2b p2b 0 PULSE(0 {vdd} 116n 1n 1n 132n {1/fclk})
Vp2a p2a 0 PULSE({vdd} 0 114n 1n 1n 134n {1/fclk})
Vp2ab p2ab 0 PULSE(0 {vdd} 114n 1n 1n 134n {1/fclk})
Vp1 p1 0 PULSE(0 {vdd} 124n 1n 1n 116n {1/fclk})
Vp1b p1b 0 PULSE({vdd} 0 124n 1n 1n 116n {1/fclk})
Vp1a p1a 0 PULSE(0 {vdd} 124n 1n 1n 114n {1/fclk})
Vp1ab p1ab 0 PULSE({vdd} 0 124n 1n 1n 114n {1/fclk})

* differential step about the mixer's output common mode
Vip inp 0 PWL(0 {vdd-0.35} {tstep} {vdd-0.35} {tstep+1n} {vdd-0.35+vstep/2})
Vin inn 0 PWL(0 {vdd-0.35} {tstep} {vdd-0.35} {tstep+1n} {vdd-0.35-vstep/2})

Xarray vdd 0 inp inn x1p x1n v1p v1n x2p x2n outp outn vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a
+ p2ab bq_array

* two ideal fully differential amplifiers of 80 dB, each output pair about a centre that a
* common-mode loop holds at vcm_out
E1p v1p c1 x1p x1n 5000
E1n c1 v1n x1p x1n 5000
R1p v1p s1 1meg
R1n v1n s1 1meg
Ec1 c1 0 vcm_out s1 1e4
E2p outp c2 x2p x2n 5000
E2n c2 outn x2p x2n 5000
R2p outp s2 1meg
R2n outn s2 1meg
Ec2 c2 0 vcm_out s2 1e4

* Give the amplifier inputs a DC path for the operating point. At 10 Gohm it leaks under 0.1%
* of the charge that C_c moves at fclk.
Rx1p x1p vcm_in 10g
Rx1n x1n vcm_in 10g
Rx2p x2p vcm_in 10g
Rx2n x2n vcm_in 10g

* timing for the measurement
Vfclk nfclk 0 {fclk}
Vts nts 0 {tstep}

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(nfclk) v(nts)
tran 5n 42u 0 5n
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
.include bq_step_measure.inc
.endc
.end
