#!/usr/bin/env tclsh
# Settling measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc settle {name params stop} {
    set analysis "tran 0.5n $stop\nlet vo = v(outp) - v(outn)\nlet vfirst = v(v1p) - v(v1n)"
    run [deck $name tests/cases/settle_known.cir benches/settle_measure.inc $params $analysis]
}

# 2 mV update at cycle 30 with a 16 ns time constant over 120.3 ns, both integrators alike
puts "settle_measure: known update"
lassign [settle known {tauwide=16n taunarrow=16n} 12u] figures errors
check settle_known [near [figure $figures settle_err_pct] 0.0543 0.002] $figures
check update_known [near [figure $figures largest_update_mv] 2.0 0.01] $figures
check first_update_known [near [figure $figures first_update_mv] 1.0 0.005] $figures

# the output's largest update is the slow one
puts "settle_measure: slow large update"
lassign [settle slow_large {tauwide=24n taunarrow=16n} 12u] figures errors
check settle_slow_large [near [figure $figures settle_err_pct] 0.666 0.01] $figures

# the output's largest update is the fast one, so the slow small ones must not be reported
puts "settle_measure: fast large update"
lassign [settle fast_large {tauwide=12n taunarrow=24n firstwide=12n firstnarrow=24n} 12u] figures errors
check settle_fast_large [near [figure $figures settle_err_pct] 0.0044 0.0005] $figures

# the first integrator settles slower than the output, so its error is reported
puts "settle_measure: first integrator slower"
lassign [settle first_slow {tauwide=16n taunarrow=16n firstwide=24n firstnarrow=16n} 12u] figures errors
check first_slow_out [near [figure $figures out_settle_err_pct] 0.0543 0.002] $figures
check first_slow_first [near [figure $figures first_settle_err_pct] 0.666 0.01] $figures
check first_slow_worst [near [figure $figures settle_err_pct] 0.666 0.01] $figures

# the output settles slower than the first integrator, so the output's error is reported
puts "settle_measure: output slower"
lassign [settle out_slow {tauwide=24n taunarrow=16n firstwide=16n firstnarrow=16n} 12u] figures errors
check out_slow_first [near [figure $figures first_settle_err_pct] 0.0543 0.002] $figures
check out_slow_worst [near [figure $figures settle_err_pct] 0.666 0.01] $figures

# a first integrator that never moves gives no figure
puts "settle_measure: stuck first integrator"
lassign [settle stuck {firstscale=0} 12u] figures errors
check stuck_fails [expr {![dict exists $figures settle_err_pct] && $errors > 0}] $figures

# too few updates after the step give no figure
puts "settle_measure: short run"
lassign [settle short {tauwide=16n taunarrow=16n} 6u] figures errors
check short_fails [expr {![dict exists $figures settle_err_pct] && $errors > 0}] $figures

exit [summary settle_measure]
