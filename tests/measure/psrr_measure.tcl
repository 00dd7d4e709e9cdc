#!/usr/bin/env tclsh
# Supply rejection measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc psrr {name params stop {circuit tests/cases/psrr_known.cir}} {
    run [deck psrr_$name $circuit benches/psrr_measure.inc $params "tran 10n $stop"]
}

proc silent {figures} {
    foreach name {psrr_fc_na psrr_2fc_na psrr_f0_na conv_gain_db quiet_drift_na} {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

# Expected figures of the case at 96 dBohm (63095.73 V/A) and 50 mV. At fc the shift is
# 20 uV + 100 uV cos(phase - 30), worst 120 uV at 30 degrees: 1.9019 nA, -52.40 dB. At twice fc it
# is -30 uV + 50 uV cos(phase - 200), worst 80 uV at 20 degrees: 1.2679 nA, -55.92 dB. At fclk/100
# a 10 uV offset and a 200 uV sine, which a 5 us window over its 25 us period scales by
# sin(0.2 pi)/(0.2 pi) = 0.9355, peak at 197.1 uV: 3.1238 nA, -48.08 dB.
puts "psrr_measure: known waveform"
lassign [psrr known {} 470u] figures errors
check fc_known [near [figure $figures psrr_fc_na] 1.9019 0.01] $figures
check fc_db_known [near [figure $figures psrr_fc_db] -52.40 0.05] $figures
check fc_phase_known [near [figure $figures psrr_fc_phase_deg] 30.0 0.5] $figures
check twice_fc_known [near [figure $figures psrr_2fc_na] 1.2679 0.01] $figures
check twice_fc_db_known [near [figure $figures psrr_2fc_db] -55.92 0.05] $figures
check twice_fc_phase_known [near [figure $figures psrr_2fc_phase_deg] 20.0 0.5] $figures
check f0_known [near [figure $figures psrr_f0_na] 3.1238 0.03] $figures
check f0_db_known [near [figure $figures psrr_f0_db] -48.08 0.1] $figures
check gain_known [near [figure $figures conv_gain_db] 96.0 0.01] $figures
check drift_known [near [figure $figures quiet_drift_na] 0.0634 0.002] $figures
check no_errors [expr {$errors == 0}] $figures

# a gain twice as high halves every current and leaves the supply figures alone
puts "psrr_measure: doubled gain"
lassign [psrr doubled {gain=126191.46} 470u] figures errors
check doubled_fc [near [figure $figures psrr_fc_na] 0.9510 0.005] $figures
check doubled_fc_db [near [figure $figures psrr_fc_db] -52.40 0.05] $figures
check doubled_gain [near [figure $figures conv_gain_db] 102.02 0.01] $figures

# the worst phase moves with the shift, and a negative offset turns it round
# At fc, 5 uV + 100 uV cos(phase - 250) peaks at 250 degrees, where the stretch at 240 is largest.
# At twice fc, 20 uV + 50 uV cos(phase - 100) peaks at 100 degrees, where the stretch at 120 is.
puts "psrr_measure: worst phases moved"
lassign [psrr moved {offset1=5u angle1=250 offset2=20u angle2=100} 470u] figures errors
check moved_fc [near [figure $figures psrr_fc_na] 1.6641 0.01] $figures
check moved_fc_phase [near [figure $figures psrr_fc_phase_deg] 250.0 0.5] $figures
check moved_twice_fc [near [figure $figures psrr_2fc_na] 1.1093 0.01] $figures
check moved_twice_fc_phase [near [figure $figures psrr_2fc_phase_deg] 100.0 0.5] $figures

# the fclk/100 excursion is taken on either side of the quiet level
# A -10 uV offset leaves the negative peak as large as the positive one was.
puts "psrr_measure: fclk/100 offset below the quiet level"
lassign [psrr f0_below {offset0=-10u} 470u] figures errors
check f0_below [near [figure $figures psrr_f0_na] 3.1238 0.03] $figures
puts "psrr_measure: fclk/100 doubled"
lassign [psrr f0_doubled {offset0=20u swing0=400u} 470u] figures errors
check f0_doubled [near [figure $figures psrr_f0_na] 6.2476 0.06] $figures

# an inverted channel gives no figure
puts "psrr_measure: inverted output"
lassign [psrr inverted {sign=-1} 470u] figures errors log
check inverted_fails [expr {[silent $figures] && [regexp {psrr_measure error: the output did not rise} $log]}] $figures

# a run that stops short of the last stretch gives no figure
puts "psrr_measure: short run"
lassign [psrr short {} 440u] figures errors log
check short_fails [expr {[silent $figures] && [regexp {psrr_measure error: the run ended} $log]}] $figures

# a deck that carries no stretch length gives no figure
puts "psrr_measure: missing stretch length"
set text [slurp [file join $root tests/cases/psrr_known.cir]]
set out [open [file join $work psrr_no_stretch.cir] w]
puts $out [regsub -line {^Vseg .*$} $text {}]
close $out
lassign [psrr missing {} 470u build/tests/measure/psrr_no_stretch.cir] figures errors log
check missing_fails [expr {[silent $figures] && [regexp {psrr_measure error: an input vector is missing} $log]}] $figures

exit [summary psrr_measure]
