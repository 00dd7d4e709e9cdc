* gophase supply rejection, fast range
.param fc=200k fclk=4meg speed=1
* Each stretch is as long as a segment of channel_fast, and a sine fades in over a fifth of a
* carrier period.
.param t1=40u tseg=45u tavg=5u tedge=1u tf0={100/fclk} dist=50m
.param tstop={t1 + 9*tseg + tf0}
.csparam run_stop={tstop}
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include psrr.inc
* The solver settings are those of channel_fast.
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(nt1) v(nseg) v(ntf0) v(ntav) v(ndist)
tran 20n $&run_stop

* log the analysis CPU time
rusage time
.include psrr_measure.inc
.endc
.end
