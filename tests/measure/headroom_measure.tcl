#!/usr/bin/env tclsh
# Saturation margin measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc headroom {name params} {
    run [deck $name tests/cases/headroom_known.cir benches/headroom_measure.inc $params {}]
}

# every device 100 mV into saturation
puts "headroom_measure: all at 100 mV"
lassign [headroom even {margin_a=0.1 margin_b=0.1}] figures errors
check even [near [figure $figures sat_margin_mv] 100.0 0.5] $figures

# a TIA folding source in triode reads negative
puts "headroom_measure: TIA folding source 50 mV in triode"
lassign [headroom triode {margin_a=-0.05 margin_b=0.1}] figures errors
check triode [near [figure $figures sat_margin_mv] -50.0 0.5] $figures

# the lower of two close margins wins, in either order
puts "headroom_measure: mixer tail lower"
lassign [headroom mixer_low {margin_a=0.04 margin_b=0.03}] figures errors
check mixer_low [near [figure $figures sat_margin_mv] 30.0 0.5] $figures
puts "headroom_measure: TIA folding source lower"
lassign [headroom tia_low {margin_a=0.03 margin_b=0.04}] figures errors
check tia_low [near [figure $figures sat_margin_mv] 30.0 0.5] $figures

exit [summary headroom_measure]
