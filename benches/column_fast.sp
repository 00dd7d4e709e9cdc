* gophase four-channel column, fast range
.param fc=200k fclk=4meg speed=1 vic=0.5u agg=5u
.param t1=25u t2=75u t3=105u t4=145u tavg=5u
.include ../cells/column.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include column.inc
.options klu
.control
set num_threads=1
save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) i(vdd) v(nt1) v(nt2) v(nt3) v(nt4) v(ntav) v(nfc) v(nvic) v(nagg)
tran 20n 145u
.include column_measure.inc
.endc
.end
