* channel testbench body, shared by the fast and slow decks

* supply from 0 V
Vdd vdd 0 PWL(0 0 5u {vdd})

* photodiode and dummy, tone in phase with ref
Cpd pd 0 2p
Cpdd pdd 0 2p
Vamp amp 0 PWL(0 0 {t1} 0 {t1+10n} 0.5 {t2} 0.5 {t2+10n} 5)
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

* timing carried into .control
Vt1 nt1 0 {t1}
Vt2 nt2 0 {t2}
Vt3 nt3 0 {t3}
Vtav ntav 0 {tavg}
Vfc nfc 0 {fc}
