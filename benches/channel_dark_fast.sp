* gophase dark offset, fast range
.param fc=200k fclk=4meg speed=1
.include ../cells/gophase.spice
.include ../cells/bq.spice
.include channel_dark.inc
.control
set num_threads=1
save v(outp) v(outn)
tran 20n 60u
let vo = v(outp) - v(outn)
meas tran vdark avg vo from=55u to=60u
let offset = vdark*1000
echo "offset_mv = $&offset"
.endc
.end
