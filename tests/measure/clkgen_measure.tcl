#!/usr/bin/env tclsh
# Clock phase measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc phases {name params} {
    run [deck $name tests/cases/clkgen_known.cir benches/clkgen_measure.inc $params "tran 0.05n 1u 0.3u"]
}

# phase 1 falls at 122.4 ns, phase 2a rises 6 ns later; the second gap closes the 250 ns period
puts "clkgen_measure: 6 ns gap, 2 ns advance"
lassign [phases known {gap=6n adv=2n}] figures errors
lassign [figure $figures nonoverlap_ns] first second
check gap_first [near $first 6.0 0.05] $figures
check gap_second [near $second [expr {250 - 2*(2 + 110.2) - 6}] 0.05] $figures
check advance [near [figure $figures advance_ns] 2.0 0.05] $figures

puts "clkgen_measure: 3 ns gap, 1 ns advance"
lassign [phases narrow {gap=3n adv=1n}] figures errors
check gap_narrow [near [lindex [figure $figures nonoverlap_ns] 0] 3.0 0.05] $figures
check advance_narrow [near [figure $figures advance_ns] 1.0 0.05] $figures

exit [summary clkgen_measure]
