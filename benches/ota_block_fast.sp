* bq_ota loop stability, fast range, the OTA alone
.param ibias=12.5u period=250n
.include ota_bias_ideal.inc
.include ota_loops.inc
.control
set num_threads=1
set tstop = 20u
set tavg = 19u
set tmax = 5n
.include ota_loops_measure.inc
.endc
.end
