* bq_ota loop stability, fast range
.include bias_blocks.inc
.param speed=1 period=250n
.include ota_bias.inc
.include ota_loops.inc
.control
set num_threads=1
set tstop = 20u
set tavg = 19u
set tmax = 5n
.include ota_loops_measure.inc
.endc
.end
