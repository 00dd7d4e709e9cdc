#!/usr/bin/env tclsh
# Biquad OTA loop measurement checks

source [file join [file dirname [info script]] harness.tcl]

set pi [expr {acos(-1)}]

# phase margin of a / (jw (1 + jw/wp)), an integrator with one more pole
proc margin {a wp} {
    set w2 [expr {(-1 + sqrt(1 + 4*$a*$a/($wp*$wp)))*$wp*$wp/2}]
    return [expr {90 - atan(sqrt($w2)/$wp)*180/acos(-1)}]
}

# loop constants of the two integrating-phase networks of ota_loops.inc
# OTA1: C_d 1.6p over 2.61p at the input, 0.15p load; OTA2: C_b 1.6p over 0.15p, 3.41p load.
# Each output also carries a 50 fF sense capacitor, a virtual ground in differential mode.
set gm 1e-3
set gcm 0.2e-3
set wp [expr {2*$pi*100e6}]
set wcm [expr {2*$pi*200e6}]
set beta1 [expr {1.6/(1.6 + 2.61)}]
set beta2 [expr {1.6/(1.6 + 0.15)}]
set load1 [expr {(0.15 + 1.6*2.61/(1.6 + 2.61))*1e-12}]
set load2 [expr {(3.41 + 1.6*0.15/(1.6 + 0.15))*1e-12}]
set sense 50e-15
set cmload [expr {50e-15*100e-15/200e-15}]

# output resistance with the switched CMFB bank, 1/(2 C fclk) a side at 25 fF and 4 MHz
set rout [expr {1.0/(1.0/1e7 + 2*25e-15/250e-9)}]

proc expected {scale1 scale2} {
    global gm gcm wp wcm beta1 beta2 load1 load2 sense cmload rout
    set dm1 [margin [expr {$gm*$scale1*$beta1/($load1 + $sense)}] $wp]
    set dm2 [margin [expr {$gm*$scale2*$beta2/($load2 + $sense)}] $wp]
    set cm1 [margin [expr {$gcm*$scale1**3*0.5/($load1 + $cmload)}] $wcm]
    set cm2 [margin [expr {$gcm*$scale2**3*0.5/($load2 + $cmload)}] $wcm]
    set gain [expr {20*log10($gm*$rout*min($scale1, $scale2))}]
    return [list [expr {min($dm1, $dm2)}] [expr {min($cm1, $cm2)}] $gain]
}

proc loops {name extra params} {
    set case [file join build tests measure $name.cir]
    set out [open $case w]
    puts $out "* extra elements of case $name\n$extra"
    close $out
    run [deck $name [list tests/cases/ota_known.cir benches/ota_bias.inc benches/ota_loops.inc $case] benches/ota_loops_measure.inc \
        "vdd=1.8 speed=1 ibias=10u period=250n $params" "set tstop = 20u\nset tavg = 19u\nset tmax = 5n"]
}

proc judge {name figures scale1 scale2} {
    lassign [expected $scale1 $scale2] dm cm gain
    check ${name}_dm [near [figure $figures dm_pm_deg] $dm 0.3] "$figures (expected $dm)"
    check ${name}_cm [near [figure $figures cm_pm_deg] $cm 0.3] "$figures (expected $cm)"
    check ${name}_gain [near [figure $figures dc_gain_db] $gain 0.2] "$figures (expected $gain)"
}

# equal OTAs: the first loop, with its lighter load, has the lower margins
puts "ota_loop_measure: equal OTAs"
lassign [loops equal {} {}] figures errors
judge equal $figures 1 1

# the second OTA at twice the bias: its margins are the lower, and the first has the lower gain
puts "ota_loop_measure: second OTA doubled"
lassign [loops second {Iextra vdd ib2 10u} {}] figures errors
judge second $figures 1 2

# the first OTA at twice the bias: the second has the lower gain
puts "ota_loop_measure: first OTA doubled"
lassign [loops first {Iextra vdd ib1 10u} {}] figures errors
judge first $figures 2 1

# a loop that never reaches unity gain gives no margin
puts "ota_loop_measure: no crossing"
lassign [loops dead {} {gm0=1n gcm=1n}] figures errors
check dead_dm [expr {![dict exists $figures dm_pm_deg]}] $figures
check dead_cm [expr {![dict exists $figures cm_pm_deg]}] $figures

exit [summary ota_loop_measure]
