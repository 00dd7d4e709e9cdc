* bq_ota loop stability, slow range
.include bias_blocks.inc
.param speed=0 period=2u
.include ota_bias.inc
.include ota_loops.inc
.control
set num_threads=1
set tstop = 30u
set tavg = 26u
set tmax = 10n
.include ota_loops_measure.inc
.endc
.end
