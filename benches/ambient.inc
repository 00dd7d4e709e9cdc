* ambient-light testbench body, shared by the fast and slow decks

* supply from 0 V
Vdd vdd 0 PWL(0 0 5u {vdd})

* photodiode and dummy, ambient DC from power-up, tone in phase with ref from t1
* The ambient DC ramps with the supply, so that it does not pull pd below ground before the TIA runs.
Cpd pd 0 2p
Cpdd pdd 0 2p
Vamp amp 0 PWL(0 0 {t1} 0 {t1+10n} 0.5)
Bpd pd 0 I = idc*min(time/5u, 1) + 1e-6*v(amp)*(1 + sin(2*pi*fc*time))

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

* timing and ambient DC carried into .control
Vt1 nt1 0 {t1}
Vt2 nt2 0 {t2}
Vtav ntav 0 {tavg}
Vfc nfc 0 {fc}
Vidc nidc 0 {idc}
