#!/usr/bin/env tclsh
# TIA noise measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc noise {name params} {
    run [deck $name {tests/cases/tia_noise_known.cir benches/tia_noise.sp} {} "vdd=1.8 $params" {}]
}

# two 50 kohm feedback resistors alone: sqrt(2*4kT/R) at 27 C
set expected [expr {sqrt(2*4*1.380649e-23*300.15/50e3)*1e12}]
puts "tia_noise_measure: feedback resistors alone, expected $expected pA/rtHz"
lassign [noise known {}] figures errors
check fast_known [near [figure $figures in_fast_pa] $expected 0.01] $figures
check slow_known [near [figure $figures in_slow_pa] $expected 0.01] $figures

# a 12.5 kohm feedback reads twice the current noise
puts "tia_noise_measure: quarter resistance"
lassign [noise quarter {rf=12.5k}] figures errors
check fast_quarter [near [figure $figures in_fast_pa] [expr {2*$expected}] 0.02] $figures

exit [summary tia_noise_measure]
