* front-end headroom at the 10 uA peak
.param speed=1
.include ../cells/tia.spice
.include bias_blocks.inc
.include headroom.inc

* photodiode at the 10 uA peak, held as DC
Ipd pd 0 PWL(0 0 10u 0 20u 10u)

.control
set num_threads=1

.include headroom_measure.inc
.endc
.end
