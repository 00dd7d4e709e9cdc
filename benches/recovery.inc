* recovery testbench body, shared by the recovery decks

* supply from 0 V
Vdd vdd 0 PWL(0 0 5u {vdd})

* photodiode and dummy, tone in phase with ref at the carrier of the range in use
* The range changes only at whole periods of both carriers, so the tone keeps its phase.
Cpd pd 0 2p
Cpdd pdd 0 2p
Bpd pd 0 I = 1e-6*v(amp)*(1 + sin(2*pi*(time < ts1 || time >= ts2 ? fc0 : fc1)*time))

* range pin, switched at ts1 and back at ts2
Vspd spds 0 PWL(0 0 5u {s0*vdd} {ts1} {s0*vdd} {ts1+10n} {s1*vdd} {ts2} {s1*vdd} {ts2+10n} {s0*vdd})

* reference, clock and range pin through real source impedance
* Each deck drives refs and clks with PULSE segments in series, each with its own pulse count, so
* that a stop or a range change falls on a whole period.
Rref refs ref 1k
Rclk clks clk 1k
Rspd spds speed 10k

Xdut vdd 0 pd pdd ref clk speed outp outn gophase
Cop outp 0 1p
Con outn 0 1p
