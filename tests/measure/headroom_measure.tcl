#!/usr/bin/env tclsh
# Saturation margin measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc headroom {name params {circuit tests/cases/headroom_known.cir}} {
    run [deck $name $circuit benches/headroom_measure.inc $params {}]
}

# every judged device 100 mV into saturation
puts "headroom_measure: all at 100 mV"
lassign [headroom even {}] figures errors
check even [near [figure $figures sat_margin_mv] 100.0 0.5] $figures

# a TIA folding source in triode reads negative
puts "headroom_measure: TIA folding source 50 mV in triode"
lassign [headroom triode {margin_a=-0.05}] figures errors
check triode [near [figure $figures sat_margin_mv] -50.0 0.5] $figures

# the lower of two close margins wins, in either order
puts "headroom_measure: mixer tail lower"
lassign [headroom mixer_low {margin_a=0.04 margin_b=0.03}] figures errors
check mixer_low [near [figure $figures sat_margin_mv] 30.0 0.5] $figures
puts "headroom_measure: TIA folding source lower"
lassign [headroom tia_low {margin_a=0.03 margin_b=0.04}] figures errors
check tia_low [near [figure $figures sat_margin_mv] 30.0 0.5] $figures

# the conducting quad device of each ref level, in either order
puts "headroom_measure: XM3 with ref high lower"
lassign [headroom quad_high_low {quad_a=0.03 quad_b=0.04}] figures errors
check quad_high_low [near [figure $figures sat_margin_mv] 30.0 0.5] $figures
puts "headroom_measure: XM5 with ref low lower"
lassign [headroom quad_low_low {quad_a=0.04 quad_b=0.03}] figures errors
check quad_low_low [near [figure $figures sat_margin_mv] 30.0 0.5] $figures

# a quad device against a mixer tail, in either order
puts "headroom_measure: XM3 below the tail"
lassign [headroom quad_below_tail {quad_a=0.06 margin_b=0.07}] figures errors
check quad_below_tail [near [figure $figures sat_margin_mv] 60.0 0.5] $figures
puts "headroom_measure: tail below XM3"
lassign [headroom tail_below_quad {quad_a=0.07 margin_b=0.06}] figures errors
check tail_below_quad [near [figure $figures sat_margin_mv] 60.0 0.5] $figures

# a gate-high quad device counts while it conducts and is left out once it carries nothing
puts "headroom_measure: XM4 conducting at 20 mV"
lassign [headroom weak_on {m4_on=1 m4_margin=0.02}] figures errors
check weak_on [near [figure $figures sat_margin_mv] 20.0 0.5] $figures
puts "headroom_measure: XM4 off, its 20 mV left out"
lassign [headroom weak_off {m4_on=0}] figures errors
check weak_off [near [figure $figures sat_margin_mv] 100.0 0.5] $figures

# missing inputs give no figure
puts "headroom_measure: ref never falls"
lassign [headroom ref_stuck {ref_end=1.8}] figures errors
check ref_stuck [expr {[llength [figure $figures sat_margin_mv]] == 0}] $figures
puts "headroom_measure: XM6 missing"
set text [slurp [file join $root tests/cases/headroom_known.cir]]
set out [open [file join $work headroom_no_xm6.cir] w]
puts $out [regsub -line {^Xm6 .*$} $text {}]
close $out
lassign [headroom no_xm6 {} build/tests/measure/headroom_no_xm6.cir] figures errors
check no_xm6 [expr {[llength [figure $figures sat_margin_mv]] == 0 && $errors > 0}] $figures

exit [summary headroom_measure]
