* gophase under ambient light, slow range
.param fc=25k fclk=500k speed=0 idc=0
.param t1=320u t2=680u tavg=40u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include ambient.inc
* The solver settings are those of channel_slow.
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(nt1) v(nt2) v(ntav) v(nfc) v(nidc)
tran 160n 680u

* log the analysis CPU time
rusage time
.include ambient_measure.inc
.endc
.end
