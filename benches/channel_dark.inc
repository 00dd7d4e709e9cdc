* dark channel testbench body, shared by the fast and slow decks
.param mc_mm_switch=1

* supply from 0 V
Vdd vdd 0 PWL(0 0 5u {vdd})

* dark photodiode and dummy
Cpd pd 0 2p
Cpdd pdd 0 2p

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
