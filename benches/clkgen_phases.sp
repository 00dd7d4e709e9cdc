* clkgen phase timing
Vdd vdd 0 PWL(0 0 1u {vdd})
Vclk clks 0 PULSE(0 {vdd} 2u 0.3n 0.3n 124.7n 250n)
Rclk clks clk 1k
Xck vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab clkgen
* switch gate loads of one biquad with its 60 fF phase wires
Cp1 p1 0 210f
Cp1b p1b 0 210f
Cp2 p2 0 210f
Cp2b p2b 0 210f
Cp1a p1a 0 120f
Cp1ab p1ab 0 120f
Cp2a p2a 0 120f
Cp2ab p2ab 0 120f
.control
set num_threads=1
tran 0.1n 3.2u 2.5u
.include clkgen_measure.inc
.endc
.end
