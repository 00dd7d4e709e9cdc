#!/usr/bin/env tclsh
# Recovery measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc recovery {name params stop} {
    set analysis "set recovery_events = ( settle overrange ringing )\ntran 10n $stop 0 10n"
    run [deck recovery_$name tests/cases/recovery_known.cir benches/recovery_measure.inc $params $analysis]
}

proc silent {figures} {
    foreach name {settle_us overrange_us ringing_us settle_mv overrange_mv ringing_mv} {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

# Expected times of the one-period averages, from the closed forms of the case:
# an exponential of time constant tau averaged over T reaches 1 % at tau ln(100 D k / V),
# with k = (2 tau / T) sinh(T / (2 tau)), and the -3 % block of the ringing return leaves the
# band once the window holds less than a third of it.
puts "recovery_measure: known waveform"
lassign [recovery known {dir=1} 200u] figures errors
check settle_known [near [figure $figures settle_us] 18.68 0.08] $figures
check overrange_known [near [figure $figures overrange_us] 22.56 0.08] $figures
check ringing_last_exit [near [figure $figures ringing_us] 25.83 0.08] $figures
check level_known [near [figure $figures overrange_mv] 320.0 0.1] $figures
check no_errors [expr {$errors == 0}] $figures

# an excursion below the settled level recovers in the same time
puts "recovery_measure: excursion below the level"
lassign [recovery below {dir=-1} 200u] figures errors
check overrange_below [near [figure $figures overrange_us] 22.56 0.08] $figures

# each event is averaged over its own carrier period
puts "recovery_measure: 10 us carrier period for the step"
lassign [recovery period {ps=10u} 200u] figures errors
check settle_period [near [figure $figures settle_us] 19.41 0.08] $figures
check others_unmoved [near [figure $figures overrange_us] 22.56 0.08] $figures

# a level that never comes back gives errors and no figure
puts "recovery_measure: no recovery"
lassign [recovery stuck {tauo=1} 200u] figures errors log
check stuck_fails [expr {[silent $figures] && [regexp {recovery_measure error: overrange is still outside} $log]}] $figures

# a window that ends one carrier period too soon after the return gives no figure
puts "recovery_measure: window too short to hold"
lassign [recovery hold {eo=108u} 200u] figures errors log
check hold_fails [expr {[silent $figures] && [regexp {recovery_measure error: overrange stays within} $log]}] $figures

# a run that stops short prints only its error line
puts "recovery_measure: short run"
lassign [recovery short {dir=1} 150u] figures errors log
check short_fails [expr {[silent $figures] && $errors == 1 && [regexp {recovery_measure error: the run ended} $log]}] $figures

exit [summary recovery_measure]
