* gophase output waveform at 5 uA, fast range
.param fc=200k fclk=4meg speed=1
* Hold the 0.5 uA level of the shared body for 10 ns only, so that the tone steps from dark to 5 uA.
.param t1=40u t2=40.02u t3=85u tavg=5u
.include ../cells/gophase.spice
.include ../cells/channel.spice
.include ../cells/tia.spice
.include ../cells/bq.spice
.include channel.inc
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(amp) v(nt1) v(nt3) v(nfc)
tran 20n 85u
.include output_write.inc
.endc
.end
