* gophase supply rejection, slow range
.param fc=25k fclk=500k speed=0
* Each stretch is as long as a segment of channel_slow, and a sine fades in over a fifth of a
* carrier period.
.param t1=320u tseg=360u tavg=40u tedge=8u tf0={100/fclk} dist=50m
.param tstop={t1 + 9*tseg + tf0}
.csparam run_stop={tstop}
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include psrr.inc
* The solver settings are those of channel_slow.
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(nt1) v(nseg) v(ntf0) v(ntav) v(ndist)
tran 160n $&run_stop

* log the analysis CPU time
rusage time
.include psrr_measure.inc
.endc
.end
