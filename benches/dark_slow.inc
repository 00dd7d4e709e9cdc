* dark channel, slow range
.param fc=25k fclk=500k speed=0
* keep the photocurrent dark for the whole run
.param t1=1 t2=2 t3=3 tavg=1
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include channel.inc
* KLU solves this whole clocked channel about a fifth faster than the default solver. It is kept
* out of the biquad-alone benches, where it ran bq_settle ten times slower and left a wander on
* the held outputs of bq_response at ff_hot.
* A time-step tolerance of 20 (default 7) cuts the run by a third to a half and moved no sample's
* offset by 1% of the row's margin at tt, ss_cold or ff_cold.
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn)
set tfrom = 240u
set tstop = 280u
tran 160n $tstop
.include dark_measure.inc
.endc
