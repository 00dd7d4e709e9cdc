#!/usr/bin/env tclsh
# Biquad step measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc step {name params {stop 42u}} {
    run [deck $name tests/cases/bq_step_known.cir benches/bq_step_measure.inc $params \
        "tran 5n $stop 0 5n\nlet vo = v(outp) - v(outn)\nlet vi = v(inp) - v(inn)"]
}

# Forty microseconds after the step the low-pass is still 0.12% short of its final value, so
# each expected gain carries that much room.
puts "bq_step_measure: K 2, f0 fclk/100, Q 0.707"
lassign [step known {k=2}] figures errors
check known [near [figure $figures bq_dc_gain] 2.0 0.004] $figures

puts "bq_step_measure: K 4, a factor of two"
lassign [step doubled {k=4}] figures errors
check doubled [near [figure $figures bq_dc_gain] 4.0 0.008] $figures

puts "bq_step_measure: inverting, K -2"
lassign [step inverted {k=-2}] figures errors
check inverted [near [figure $figures bq_dc_gain] -2.0 0.004] $figures

puts "bq_step_measure: falling step"
lassign [step falling {k=2 vstep=-0.1}] figures errors
check falling [near [figure $figures bq_dc_gain] 2.0 0.004] $figures

puts "bq_step_measure: run ends before 150 periods after the step"
lassign [step short {k=2} 38u] figures errors log
check short_silent [expr {[figure $figures bq_dc_gain] eq "" && $errors > 0}] $log

puts "bq_step_measure: no step at the input"
lassign [step no_step {k=2 vstep=0}] figures errors log
check no_step_silent [expr {[figure $figures bq_dc_gain] eq "" && $errors > 0}] $log

puts "bq_step_measure: output still settling at the end"
lassign [step unsettled {k=2 f0=10k}] figures errors log
check unsettled_silent [expr {[figure $figures bq_dc_gain] eq "" && $errors > 0}] $log

exit [summary bq_step_measure]
