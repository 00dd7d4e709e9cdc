#!/usr/bin/env tclsh
# TIA noise measurement checks

source [file join [file dirname [info script]] harness.tcl]

proc noise {name params} {
    run [deck $name {tests/cases/tia_noise_known.cir benches/tia_noise.inc} {} "vdd=1.8 $params" {}]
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

# shot noise of the TIA bias diode, 10 uA in the fast range and 2.5 uA in the slow range
set vt [expr {1.380649e-23*300.15/1.602176634e-19}]
proc with_shot {current} {
    global expected vt
    set shot [expr {1e-3*$vt*sqrt(2*1.602176634e-19/$current)*1e12}]
    return [expr {sqrt($expected**2 + $shot**2)}]
}
set fast [with_shot 10e-6]
set slow [with_shot 2.5e-6]
puts "tia_noise_measure: bias shot noise, expected $fast pA/rtHz fast and $slow slow"
lassign [noise shot {gshot=1m}] figures errors
check fast_shot [near [figure $figures in_fast_pa] $fast [expr {0.02*$fast}]] $figures
check slow_shot [near [figure $figures in_slow_pa] $slow [expr {0.02*$slow}]] $figures

# a bias left without current prints no noise
puts "tia_noise_measure: dead bias"
lassign [noise dead {itia_fast=0 itia_slow=0}] figures errors
check dead_fast [expr {[figure $figures in_fast_pa] eq {}}] $figures
check dead_slow [expr {[figure $figures in_slow_pa] eq {}}] $figures

exit [summary tia_noise_measure]
