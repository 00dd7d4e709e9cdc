* gophase under ambient light, fast range
.param fc=200k fclk=4meg speed=1 idc=0
.param t1=40u t2=85u tavg=5u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include ambient.inc
* The solver settings are those of channel_fast.
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(nt1) v(nt2) v(ntav) v(nfc) v(nidc)
tran 20n 85u

* log the analysis CPU time
rusage time
.include ambient_measure.inc
.endc
.end
