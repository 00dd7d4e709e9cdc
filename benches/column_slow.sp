* gophase four-channel column, slow range
.param fc=25k fclk=500k speed=0 vic=0.5u agg=5u
.param t1=200u t2=600u t3=840u t4=1160u tavg=40u
.include ../cells/column.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include column.inc
* Keep the default time-step tolerance, as channel_slow does.
.options klu
.control
set num_threads=1
save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) i(vdd) v(nt1) v(nt2) v(nt3) v(nt4) v(ntav) v(nfc) v(nvic) v(nagg)
tran 160n 1160u
.include column_measure.inc
.endc
.end
