* gophase channel, slow range
.param fc=25k fclk=500k speed=0
.param t1=320u t2=680u t3=1040u tavg=40u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include channel.inc
* KLU solves this whole clocked channel about a fifth faster than the default solver. It is kept
* out of the biquad-alone benches, where it ran bq_settle ten times slower and left a wander on
* the held outputs of bq_response at ff_hot.
* Keep the default time-step tolerance. At 20 it moved the 5 uA gain at tt by up to 0.029 dB,
* 6.6% of that figure's distance to its limit.
.options klu
.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(nt1) v(nt2) v(nt3) v(ntav) v(nfc)
tran 160n 1040u
.include channel_measure.inc
.endc
.end
