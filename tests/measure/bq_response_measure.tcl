#!/usr/bin/env tclsh
# Biquad response measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc response {name params {analysis "tran 20n 90u"}} {
    run [deck $name tests/cases/bq_known.cir benches/bq_response_measure.inc $params $analysis]
}

# true when none of the bench's figures was printed
proc silent {figures} {
    foreach name {bq_dc_gain bq_f0_ratio bq_q} {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

puts "bq_response_measure: K 2, f0 fclk/100, Q 0.707"
lassign [response known {k=2 f0=40k q=0.707}] figures errors
check dc_known [near [figure $figures bq_dc_gain] 2.0 0.004] $figures
check f0_known [near [figure $figures bq_f0_ratio] 100.0 0.5] $figures
check q_known [near [figure $figures bq_q] 0.707 0.007] $figures

puts "bq_response_measure: K 3, f0 fclk/80, Q 1.0"
lassign [response other {k=3 f0=50k q=1.0}] figures errors
check dc_other [near [figure $figures bq_dc_gain] 3.0 0.006] $figures
check f0_other [near [figure $figures bq_f0_ratio] 80.0 0.4] $figures
check q_other [near [figure $figures bq_q] 1.0 0.01] $figures

puts "bq_response_measure: inverting, K -2, f0 fclk/110, Q 0.6"
lassign [response inverted {k=-2 f0=36.36k q=0.6}] figures errors
check dc_inverted [near [figure $figures bq_dc_gain] -2.0 0.004] $figures
check f0_inverted [near [figure $figures bq_f0_ratio] 110.0 0.55] $figures
check q_inverted [near [figure $figures bq_q] 0.6 0.006] $figures

puts "bq_response_measure: third pole at 2 f0"
lassign [response third_pole {k=2 f0=40k q=0.707 fextra=80k}] figures errors
check third_pole_silent [expr {[silent $figures] && $errors > 0}] $figures

puts "bq_response_measure: run ends before a whole period after settling"
lassign [response short {k=2 f0=40k q=0.707} "tran 20n 85u"] figures errors
check short_silent [expr {[silent $figures] && $errors > 0}] $figures

puts "bq_response_measure: no output"
lassign [response no_output {k=0 f0=40k q=0.707}] figures errors
check no_output_silent [expr {[silent $figures] && $errors > 0}] $figures

puts "bq_response_measure: no tones at the input"
lassign [response no_tones {k=2 f0=40k q=0.707 vtone=0}] figures errors
check no_tones_silent [expr {[silent $figures] && $errors > 0}] $figures

puts "bq_response_measure: deck without its settling time"
# drop the settling time from a copy of the case
set path [file join $work bq_no_settle.cir]
set out [open $path w]
foreach line [split [slurp [file join $root tests cases bq_known.cir]] \n] {
    if {![string match Vtsettle* $line]} { puts $out $line }
}
close $out
lassign [run [deck no_settle [list build/tests/measure/bq_no_settle.cir] benches/bq_response_measure.inc \
    {k=2 f0=40k q=0.707} "tran 20n 90u"]] figures errors
check no_settle_silent [expr {[silent $figures] && $errors > 0}] $figures

exit [summary bq_response_measure]
