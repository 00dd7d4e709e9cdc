* gophase power-up, slow range
.param fc=25k fclk=500k speed=0
* Run 600 us past the end of the ramp. A first run of 1200 us at tt settled at 194.9 us after an
* overshoot of 3.8%, and a 600 us tail moves the settled output by 0.009% and the time by 0.16 us.
.param tramp=1u tail=600u tstop={tramp+tail}
.csparam run_stop={tstop}
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include powerup.inc
* KLU solves this whole clocked channel about a fifth faster than the default solver. The slow
* range keeps the default time-step tolerance, as channel_slow does.
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vcm_out) v(xdut.vocm_tia) v(nramp) v(nstop) v(nfc)
+ @m.xdut.xch.xcb.xmota10.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xch.xcb.xmota1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 160n $&run_stop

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
