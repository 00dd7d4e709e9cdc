* gophase output waveform at 5 uA, slow range
.param fc=25k fclk=500k speed=0
* Hold the 0.5 uA level of the shared body for 10 ns only, so that the tone steps from dark to 5 uA.
.param t1=320u t2=320.02u t3=680u tavg=40u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include channel.inc
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(amp) v(nt1) v(nt3) v(nfc)
tran 160n 680u
.include output_write.inc
.endc
.end
