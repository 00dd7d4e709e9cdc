#!/usr/bin/env tclsh
# Power-up measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc powerup {name params stop {bias "let bias_current = v(ib)"}} {
    set analysis "tran 20n $stop 0 20n\n$bias"
    run [deck powerup_$name tests/cases/powerup_known.cir benches/powerup_measure.inc $params $analysis]
}

proc silent {figures} {
    foreach name {ramp_us powerup_us after_ramp_us settled_mv vcm_out_us vocm_tia_us bias_us} {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

# Expected times from the closed forms of the case: an exponential step of height D and time
# constant tau, starting at t0 and averaged over a window T, stays within a band B from
# t0 + tau ln(D k / B), with k = (2 tau / T) sinh(T / (2 tau)). The output (D 0.32 V, tau 4 us,
# B 1 %) is averaged over the 5 us carrier period and settles at 18.68 us. The others are averaged
# over 0.5 us, a tenth of it: VCM_OUT (0.9 V, 2 us, 1 mV) at 13.61 us, VOCM_TIA (1 V from 5 us,
# 3 us, 1 mV) at 25.73 us and the bias (10 uA, 1 us, 5 %) at 3.01 us.
puts "powerup_measure: known waveform"
lassign [powerup known {} 200u] figures errors
check output_known [near [figure $figures powerup_us] 18.68 0.05] $figures
check after_ramp_known [near [figure $figures after_ramp_us] 13.68 0.05] $figures
check ramp_known [near [figure $figures ramp_us] 5.0 0.001] $figures
check level_known [near [figure $figures settled_mv] 320.0 0.1] $figures
check vcm_out_known [near [figure $figures vcm_out_us] 13.61 0.05] $figures
check vocm_tia_known [near [figure $figures vocm_tia_us] 25.73 0.05] $figures
check bias_known [near [figure $figures bias_us] 3.01 0.05] $figures
check bias_level_known [near [figure $figures bias_ua] 10.0 0.01] $figures
check no_errors [expr {$errors == 0}] $figures

# a slower output, twice the time constant
puts "powerup_measure: output time constant of 8 us"
lassign [powerup slow {tau=8u} 200u] figures errors
check output_slow [near [figure $figures powerup_us] 36.97 0.05] $figures

# a +3 % block from 60 to 65 us leaves the band until the window holds less than a third of it
puts "powerup_measure: late excursion"
lassign [powerup excursion {bump=0.03} 200u] figures errors
check excursion_last_exit [near [figure $figures powerup_us] 65.83 0.05] $figures
check excursion_level [near [figure $figures settled_mv] 320.0 0.1] $figures

# an output that drifts to the end gives errors and no figure
puts "powerup_measure: output still drifting"
lassign [powerup drift {drift=3200} 200u] figures errors log
check drift_fails [expr {[silent $figures] && [regexp {powerup_measure error: output stays within} $log]}] $figures

# a run that stops short prints only its error line
puts "powerup_measure: short run"
lassign [powerup short {} 150u] figures errors log
check short_fails [expr {[silent $figures] && $errors == 1 && [regexp {powerup_measure error: the run ended} $log]}] $figures

# a deck that forms no bias current prints no figure
puts "powerup_measure: missing bias current"
lassign [powerup missing {} 200u {}] figures errors log
check missing_fails [expr {[silent $figures] && [regexp {powerup_measure error: an input vector is missing} $log]}] $figures

exit [summary powerup_measure]
