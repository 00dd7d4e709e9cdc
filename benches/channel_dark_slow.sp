* gophase dark offset, slow range
.param fc=25k fclk=500k speed=0
.include ../cells/gophase.spice
.include ../cells/bq.spice
.include channel_dark.inc
.control
set num_threads=1
save v(outp) v(outn)
set tfrom = 240u
set tstop = 280u
tran 160n $tstop
.include dark_measure.inc
.endc
.end
