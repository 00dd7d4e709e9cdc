* supply rejection testbench body, shared by the fast and slow decks

* stretches after the dark segment, each tseg long
* 0 quiet, 1 to 3 fc at 0, 120 and 240 degrees, 4 to 6 twice fc at the same phases,
* 7 fclk/100 (one period of it longer), 8 quiet again
.func gate(start, stop) {min(max((time - start)/tedge, 0), 1)*min(max((stop + tedge - time)/tedge, 0), 1)}
.func ripple(k, ratio, phase) {gate(t1 + k*tseg, t1 + (k + 1)*tseg)*sin(2*pi*ratio*fc*time + phase*pi/180)}

* supply from 0 V, with the disturbance in series
* Each sine fades in and out over tedge, so that no stretch starts with a supply step. The phase
* is that of the sine against the rising edge of ref.
Vdd vdds 0 PWL(0 0 5u {vdd})
Bdist vdd vdds V = {dist}*(ripple(1, 1, 0) + ripple(2, 1, 120) + ripple(3, 1, 240)
+ + ripple(4, 2, 0) + ripple(5, 2, 120) + ripple(6, 2, 240)
+ + gate(t1 + 7*tseg, t1 + 8*tseg + tf0)*sin(2*pi*time/tf0))

* photodiode and dummy, 0.5 uA tone in phase with ref from t1
Cpd pd 0 2p
Cpdd pdd 0 2p
Vamp amp 0 PWL(0 0 {t1} 0 {t1+10n} 0.5)
Bpd pd 0 I = 1e-6*v(amp)*(1 + sin(2*pi*fc*time))

* reference, clock and range pin through real source impedance
Vref refs 0 PULSE(0 {vdd} 0 1n 1n {0.5/fc-1n} {1/fc})
Rref refs ref 1k
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk clks clk 1k
Vspd spds 0 PWL(0 0 5u {speed*vdd})
Rspd spds speed 10k

Xdut vdd 0 pd pdd ref clk speed outp outn gophase
Cop outp 0 1p
Con outn 0 1p

* timing and disturbance carried into .control
Vt1 nt1 0 {t1}
Vseg nseg 0 {tseg}
Vf0 ntf0 0 {tf0}
Vtav ntav 0 {tavg}
Vdist ndist 0 {dist}
