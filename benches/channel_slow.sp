* gophase channel, slow range
.param fc=25k fclk=500k speed=0
.param t1=320u t2=680u t3=1040u tavg=40u
.include ../cells/gophase.spice
.include ../cells/bq.spice
.include channel.inc
* KLU solves this whole clocked channel about a fifth faster than the default solver. It is kept
* out of the biquad-alone benches, where it ran bq_settle ten times slower and left a wander on
* the held outputs of bq_response at ff_hot.
* A time-step tolerance of 20 (default 7) halves the run at tt and moved no figure by 5% of its
* row's margin at tt or ff_cold. It saves nothing at ff_cold, where the clock edges set the step.
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(nt1) v(nt2) v(nt3) v(ntav) v(nfc)
tran 160n 1040u
.include channel_measure.inc
.endc
.end
