* front-end headroom under ambient light
.param speed=1 idc=0
.include ../cells/tia.spice
.include bias_blocks.inc
.include headroom.inc

* photodiode at the 0.5 uA tone's 1 uA peak plus the ambient DC, held as DC
Ipd pd 0 PWL(0 0 10u 0 20u {1u + idc})

.control
set num_threads=1

.include headroom_measure.inc
.endc
.end
