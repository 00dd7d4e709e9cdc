#!/usr/bin/env tclsh
# Channel measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc channel {name params stop} {
    run [deck $name tests/cases/channel_known.cir benches/channel_measure.inc $params "tran 10n $stop"]
}

# known answer
puts "channel_measure: known waveform"
lassign [channel known {sign=1} 200u] figures errors
check gain_known [near [figure $figures conv_gain_db] 96.0 0.02] $figures
check gain_twice [expr {[llength [figure $figures conv_gain_db]] == 2}] $figures
check sum_known [near [figure $figures sum_rel_db] -40.0 0.2] $figures
check idd_known [near [figure $figures idd_ma] 1.0 0.001] $figures
check dark_known [near [figure $figures dark_mv] 10.0 0.01] $figures
check ripple_known [near [figure $figures ripple_rel_db] -60.0 0.3] $figures

# a factor of two in the gain moves the figure by 6 dB
puts "channel_measure: doubled gain"
lassign [channel doubled {sign=2} 200u] figures errors
check gain_doubled [near [figure $figures conv_gain_db] 102.02 0.02] $figures

# a weaker sum term reads lower
puts "channel_measure: sum term 60 dB down"
lassign [channel quiet {sumrel=0.001} 200u] figures errors
check sum_quiet [near [figure $figures sum_rel_db] -60.0 0.3] $figures

# a stronger carrier ripple reads higher, apart from the sum term
puts "channel_measure: carrier ripple 20 dB down"
lassign [channel ripple {riprel=0.1} 200u] figures errors
check ripple_loud [near [figure $figures ripple_rel_db] -20.0 0.1] $figures
check ripple_apart [near [figure $figures sum_rel_db] -40.0 0.2] $figures

# an inverted channel gives no gain figure
puts "channel_measure: inverted output"
lassign [channel inverted {sign=-1} 200u] figures errors
check inverted_fails [expr {![dict exists $figures conv_gain_db] && $errors > 0}] $figures

# a run that stops short of the last segment gives no figure
puts "channel_measure: short run"
lassign [channel short {sign=1} 150u] figures errors
check short_fails [expr {![dict exists $figures conv_gain_db] && $errors > 0}] $figures

exit [summary channel_measure]
