#!/usr/bin/env tclsh
# Biquad response measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc response {name params} {
    run [deck $name tests/cases/bq_known.cir benches/bq_response_measure.inc $params "tran 20n 160u"]
}

puts "bq_response_measure: K 2, Q 0.7"
lassign [response known {k=2 q=0.7}] figures errors
check dc_known [near [figure $figures bq_dc_gain] 2.0 0.002] $figures
check f0_known [near [figure $figures bq_f0_rel_db] [expr {20*log10(0.7)}] 0.05] $figures

puts "bq_response_measure: K 4, Q 1.4"
lassign [response doubled {k=4 q=1.4}] figures errors
check dc_doubled [near [figure $figures bq_dc_gain] 4.0 0.004] $figures
check f0_doubled [near [figure $figures bq_f0_rel_db] [expr {20*log10(1.4)}] 0.05] $figures

exit [summary bq_response_measure]
