* power-up testbench body, shared by the power-up decks

* supply ramp from 0 V
Vdd vdd 0 PWL(0 0 {tramp} {vdd})

* photodiode and dummy, tone in phase with ref from the start of the ramp
Cpd pd 0 2p
Cpdd pdd 0 2p
Bpd pd 0 I = 0.5e-6*(1 + sin(2*pi*fc*time))

* reference, clock and range pin through real source impedance
* Each source is a unit waveform scaled by the supply, so that no pin is driven above vdd
* during the ramp.
Vrefu refu 0 PULSE(0 1 0 1n 1n {0.5/fc-1n} {1/fc})
Bref refs 0 V = v(vdd)*v(refu)
Rref refs ref 1k
Vclku clku 0 PULSE(0 1 0 1n 1n {0.5/fclk-1n} {1/fclk})
Bclk clks 0 V = v(vdd)*v(clku)
Rclk clks clk 1k
Bspd spds 0 V = speed*v(vdd)
Rspd spds speed 10k

Xdut vdd 0 pd pdd ref clk speed outp outn gophase
Cop outp 0 1p
Con outn 0 1p

* timing carried into .control
Vramp nramp 0 {tramp}
Vstop nstop 0 {tstop}
Vfc nfc 0 {fc}
