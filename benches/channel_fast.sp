* gophase channel, fast range
.param fc=200k fclk=4meg speed=1
.param t1=40u t2=85u t3=130u tavg=5u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include channel.inc
* KLU solves this whole clocked channel about a fifth faster than the default solver. It is kept
* out of the biquad-alone benches, where it ran bq_settle ten times slower and left a wander on
* the held outputs of bq_response at ff_hot.
* A time-step tolerance of 20 (default 7) cuts the run by a third to a half and moved no figure by
* 5% of its distance to the row's limit at tt or ff_cold.
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(nt1) v(nt2) v(nt3) v(ntav) v(nfc)
tran 20n 130u
.include channel_measure.inc
.endc
.end
