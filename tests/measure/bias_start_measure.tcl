#!/usr/bin/env tclsh
# Start-up measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc start {name params} {
    run [deck $name {tests/cases/bias_known.cir benches/bias_start.inc} {} "vdd=1.8 $params" {}]
}

# currents that settle 5 us after either ramp, read to within one time step (0.05 and 0.5 us)
puts "bias_start_measure: settles 5 us late"
lassign [start late {tlate=5u}] figures errors
check late_both [expr {[llength [figure $figures t_start_us]] == 2}] $figures
check late_value [near [figure $figures t_start_us] 5.0 0.3] $figures

# currents already settled when the ramp ends read 0
puts "bias_start_measure: settled at the ramp end"
lassign [start early {tlate=-1m}] figures errors
check early_value [near [figure $figures t_start_us] 0.0 0.01] $figures

# a core stuck near zero current prints no time, although it is flat
puts "bias_start_measure: dead core"
lassign [start dead {level=1e-7}] figures errors log
check dead_core [expr {![dict exists $figures t_start_us] && [regexp {ib_ota1 \S+ A below} $log]}] $figures

# a running core with a dead I_Z prints no time either
puts "bias_start_measure: dead I_Z"
lassign [start deadz {iz=1p}] figures errors log
check dead_iz [expr {![dict exists $figures t_start_us] && [regexp {iz_mix \S+ A below} $log]}] $figures

exit [summary bias_start_measure]
