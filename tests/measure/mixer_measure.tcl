#!/usr/bin/env tclsh
# Mixer gain and pole measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc mixer {name params} {
    run [deck $name tests/cases/mixer_known.cir benches/mixer_measure.inc $params {}]
}

puts "mixer_measure: gain 0.9, pole 60 kHz"
lassign [mixer known {gain=0.9 fpole=60k}] figures errors
check gain_known [near [figure $figures gmix_db] [expr {20*log10(0.9)}] 0.01] $figures
check pole_known [near [figure $figures pole_khz] 60.0 0.3] $figures
check cm_known [near [figure $figures out_cm_v] 1.45 0.001] $figures

puts "mixer_measure: gain 1.8, pole 120 kHz"
lassign [mixer doubled {gain=1.8 fpole=120k}] figures errors
check gain_doubled [near [figure $figures gmix_db] [expr {20*log10(1.8)}] 0.01] $figures
check pole_doubled [near [figure $figures pole_khz] 120.0 0.6] $figures

exit [summary mixer_measure]
