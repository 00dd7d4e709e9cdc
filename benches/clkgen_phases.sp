* clkgen phase timing
Vdd vdd 0 PWL(0 0 1u {vdd})
Vclk clks 0 PULSE(0 {vdd} 2u 0.3n 0.3n 124.7n 250n)
Rclk clks clk 1k
Xck vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab clkgen
* switch gate loads of one biquad
Cp1 p1 0 150f
Cp1b p1b 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 150f
Cp1a p1a 0 60f
Cp1ab p1ab 0 60f
Cp2a p2a 0 60f
Cp2ab p2ab 0 60f
.control
set num_threads=1
tran 0.1n 3.2u 2.5u
let half = vdd/2
meas tran t1f when v(p1)=half fall=1
meas tran t2ar when v(p2a)=half rise=1 from=t1f
meas tran t2f when v(p2)=half fall=1
meas tran t1ar when v(p1a)=half rise=1 from=t2f
meas tran t1af when v(p1a)=half fall=1
meas tran t2af when v(p2a)=half fall=1
meas tran t2r when v(p2)=half rise=1
meas tran t2arr when v(p2a)=half rise=1
let no12 = (t2ar - t1f)*1e9
let no21 = (t1ar - t2f)*1e9
let adv1 = (t1f - t1af)*1e9
let adv2 = (t2f - t2af)*1e9
let advr = (t2r - t2arr)*1e9
echo "nonoverlap_ns = $&no12"
echo "nonoverlap_ns = $&no21"
echo "advance_ns = $&adv1"
echo "advance_ns = $&adv2"
echo "advance_rise_ns = $&advr"
.endc
.end
