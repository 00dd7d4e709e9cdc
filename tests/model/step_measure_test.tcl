#!/usr/bin/env tclsh
# Model bench step measurement checks

source [file join [file dirname [info script]] .. measure harness.tcl]

proc step {name params stop} {
    run [deck step_$name tests/cases/channel_known.cir model/step_measure.inc $params "tran 10n $stop"]
}

# known answer: 10 mV dark, 96 dBOhm at 5 uA
puts "step_measure: known waveform"
lassign [step known {sign=1} 200u] figures errors
check gain_known [near [figure $figures step_gain_db] 96.0 0.02] $figures
check dark_known [near [figure $figures step_dark_mv] 10.0 0.01] $figures

# a factor of two in the gain moves the figure by 6 dB
puts "step_measure: doubled gain"
lassign [step doubled {sign=2} 200u] figures errors
check gain_doubled [near [figure $figures step_gain_db] 102.02 0.02] $figures

# an inverted channel and a short run give no figure
puts "step_measure: inverted output and short run"
lassign [step inverted {sign=-1} 200u] figures errors log
check inverted_fails [expr {![dict exists $figures step_gain_db] && [regexp {step_measure error} $log]}] $figures
lassign [step short {sign=1} 150u] figures errors log
check short_fails [expr {![dict exists $figures step_gain_db] && [regexp {step_measure error} $log]}] $figures

exit [summary step_measure]
