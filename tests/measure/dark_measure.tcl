#!/usr/bin/env tclsh
# Dark offset measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc dark {name params stop} {
    run [deck $name tests/cases/dark_known.cir benches/dark_measure.inc $params "set tfrom = 55u\nset tstop = 60u\ntran 20n $stop"]
}

puts "dark_measure: 3 mV offset"
lassign [dark known {offset=3m} 60u] figures errors
check offset_known [near [figure $figures offset_mv] 3.0 0.01] $figures

puts "dark_measure: -6 mV offset"
lassign [dark negative {offset=-6m} 60u] figures errors
check offset_negative [near [figure $figures offset_mv] -6.0 0.01] $figures

puts "dark_measure: short run"
lassign [dark short {offset=3m} 50u] figures errors log
check short_fails [expr {![dict exists $figures offset_mv] && [regexp {dark_measure error} $log]}] $figures

exit [summary dark_measure]
