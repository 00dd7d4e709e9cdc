* gophase dark offset, slow range
.param fc=25k fclk=500k speed=0
.include ../cells/gophase.spice
.include ../cells/bq.spice
.include channel_dark.inc
.control
set num_threads=1
save v(outp) v(outn)
tran 160n 440u
let vo = v(outp) - v(outn)
meas tran vdark avg vo from=400u to=440u
let offset = vdark*1000
echo "offset_mv = $&offset"
.endc
.end
