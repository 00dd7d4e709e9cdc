#!/usr/bin/env tclsh
# Ambient-light measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc ambient {name params stop {circuit tests/cases/ambient_known.cir}} {
    run [deck ambient_$name $circuit benches/ambient_measure.inc $params "tran 10n $stop"]
}

proc silent {figures} {
    foreach name {ambient_ua dc_to_tone conv_gain_db ripple_rel_db} {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

# known answer, with a term at twice fc as large as the baseband's third that must stay out
puts "ambient_measure: known waveform"
lassign [ambient known {} 140u] figures errors
check gain_known [near [figure $figures conv_gain_db] 96.0 0.01] $figures
check ripple_known [near [figure $figures ripple_rel_db] -20.0 0.1] $figures
check ambient_known [near [figure $figures ambient_ua] 3.0 0.001] $figures
check ratio_known [near [figure $figures dc_to_tone] 7.0 0.001] $figures
check no_errors [expr {$errors == 0}] $figures

# a factor of two in the gain moves the figure by 6 dB and leaves the ripple alone
puts "ambient_measure: doubled gain"
lassign [ambient doubled {gain=126191.46} 140u] figures errors
check gain_doubled [near [figure $figures conv_gain_db] 102.02 0.01] $figures
check ripple_kept [near [figure $figures ripple_rel_db] -20.0 0.1] $figures

# a louder ripple reads higher
puts "ambient_measure: ripple at the baseband's level"
lassign [ambient loud {riprel=1} 140u] figures errors
check ripple_loud [near [figure $figures ripple_rel_db] 0.0 0.1] $figures

# no ambient DC gives a ratio of one
puts "ambient_measure: no ambient DC"
lassign [ambient dark {idc=0} 140u] figures errors
check ratio_dark [near [figure $figures dc_to_tone] 1.0 0.001] $figures

# an inverted channel gives no figure
puts "ambient_measure: inverted output"
lassign [ambient inverted {sign=-1} 140u] figures errors log
check inverted_fails [expr {[silent $figures] && [regexp {ambient_measure error: the baseband did not rise} $log]}] $figures

# a run that stops short of the tone segment gives no figure
puts "ambient_measure: short run"
lassign [ambient short {} 120u] figures errors log
check short_fails [expr {[silent $figures] && [regexp {ambient_measure error: the run ended} $log]}] $figures

# a deck that carries no ambient DC gives no figure
puts "ambient_measure: missing ambient DC"
set text [slurp [file join $root tests/cases/ambient_known.cir]]
set out [open [file join $work ambient_no_dc.cir] w]
puts $out [regsub -line {^Vidc .*$} $text {}]
close $out
lassign [ambient missing {} 140u build/tests/measure/ambient_no_dc.cir] figures errors log
check missing_fails [expr {[silent $figures] && [regexp {ambient_measure error: an input vector is missing} $log]}] $figures

exit [summary ambient_measure]
