* gophase power-up, fast range
.param fc=200k fclk=4meg speed=1
* Run 150 us past the end of the ramp. A first run of 300 us at tt settled at 29.7 us, and a
* 150 us tail moves the settled output by 0.007% and the time by 0.04 us.
.param tramp=1u tail=150u tstop={tramp+tail}
.csparam run_stop={tstop}
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include powerup.inc
* KLU solves this whole clocked channel about a fifth faster than the default solver.
* A time-step tolerance of 20 (default 7) cut the 1 us ramp run at tt from 169 to 98 s of CPU and
* moved the power-up time from 29.72 to 29.44 us, by 0.9%.
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vcm_out) v(xdut.vocm_tia) v(nramp) v(nstop) v(nfc)
+ @m.xdut.xch.xcb.xmota10.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xch.xcb.xmota1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n $&run_stop

* log the analysis CPU time
rusage time

* sum the first OTA bias from its two mirror devices
* The kit wraps each transistor in a subcircuit, so the drain current is read from the device
* inside it.
let bias_current = (@m.xdut.xch.xcb.xmota10.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xch.xcb.xmota1.msky130_fd_pr__pfet_01v8_lvt[id])
.include powerup_measure.inc
.endc
.end
