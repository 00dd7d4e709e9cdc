#!/usr/bin/env tclsh
# Real-number model checks against hand-computed gains

source [file join [file dirname [info script]] .. measure harness.tcl]
source [file join $root model extract.tcl]
source [file join $root model model_run.tcl]
set base [file join $root build tests model]

# parameters of an ideal channel, 50 kohm, unity mixer, K = 2
set ideal {}
foreach tag {FAST SLOW} {
    dict set ideal TIA_RF_$tag 50e3
    dict set ideal TIA_K2_$tag 0.0
    dict set ideal TIA_K3_$tag 0.0
    dict set ideal TIA_POLE_$tag 1e12
    dict set ideal MIX_GAIN_$tag 1.0
    dict set ideal MIX_K3_$tag 0.0
    dict set ideal MIX_K5_$tag 0.0
    dict set ideal MIX_POLE_$tag 70e3
    dict set ideal OTA1_A0_$tag 1e9
    dict set ideal OTA2_A0_$tag 1e9
}
set ideal [dict merge $ideal {C_G 2.0 C_A 1.0 C_C 1.0 C_E 22.0 C_D 16.0 C_B 16.0 C_X1 0.0 C_X2 0.0 VCM_OUT 0.9}]

proc build_case {name parameters} {
    global base
    set dir [file join $base $name]
    file mkdir $dir
    model::write_parameters [file join $dir gophase_params.svh] $parameters "the case $name"
    model::build $dir
    return $dir
}

proc run_case {dir arguments} {
    if {[catch {model::run $dir $arguments} figures]} {
        puts "model run failed: $figures"
        return {}
    }
    return $figures
}

set fast {+speed=1 +fc=200e3 +fclk=4e6 +t1=40e-6 +t2=85e-6 +t3=200e-6 +tavg=5e-6}
set slow {+speed=0 +fc=25e3 +fclk=500e3 +t1=320e-6 +t2=680e-6 +t3=1600e-6 +tavg=40e-6}
set hand [expr {20*log10(50e3*2/acos(-1)*2)}]

# ideal channel: R_f (2/pi) G_mix K in both ranges, at both amplitudes
puts "model_test: ideal channel"
set dir [build_case ideal $ideal]
foreach {range arguments} [list fast $fast slow $slow] {
    set gains [figure [run_case $dir $arguments] conv_gain_db]
    check ideal_$range [expr {[llength $gains] == 2 && [near $gains $hand 0.01]}] "$gains against $hand"
}

# twice the input capacitor doubles the gain
puts "model_test: K = 4"
set dir [build_case double_k [dict replace $ideal C_G 4.0]]
set gains [figure [run_case $dir $fast] conv_gain_db]
check double_k [near $gains [expr {$hand + 20*log10(2)}] 0.01] "$gains"

# a tone in antiphase gives a negative output
puts "model_test: antiphase tone"
set dir [file join $base ideal]
set level [figure [run_case $dir [concat $fast +phase=3.141592653589793]] v_large]
check antiphase [near $level [expr {-pow(10, $hand/20)*5e-6}] 0.003] "$level V"

# the TIA pole costs cos^2 of its phase at the carrier, and the range pin picks each set
puts "model_test: TIA pole and range parameters"
set parameters [dict replace $ideal TIA_POLE_FAST 5e6 TIA_RF_SLOW 25e3]
set dir [build_case ranges $parameters]
set phase [expr {atan(200e3/5e6)}]
set gains [figure [run_case $dir $fast] conv_gain_db]
check tia_pole_fast [near $gains [expr {$hand + 20*log10(cos($phase)**2)}] 0.01] "$gains"
set gains [figure [run_case $dir $slow] conv_gain_db]
check rf_slow [near $gains [expr {$hand - 20*log10(2)}] 0.01] "$gains"

# compression: the 5 uA gain is the mean of sgn(ref) M(v0 (1 + sin)), (2/pi) v0 (1 + 11/3 k3 v0^2)
puts "model_test: mixer compression"
set dir [build_case compression [dict replace $ideal MIX_K3_FAST -0.4]]
set gains [figure [run_case $dir $fast] conv_gain_db]
set v0 [expr {50e3*5e-6}]
set slope [expr {1.0 - 0.4*$v0*$v0*11.0/3.0}]
check compression [expr {[llength $gains] == 2 && [near [lindex $gains 1] [expr {$hand + 20*log10($slope)}] 0.01]}] \
    "$gains against [expr {$hand + 20*log10($slope)}]"

# the baseband at an offset of f0 follows the E-circuit's transfer
puts "model_test: carrier offset at f0"
proc biquad_gain {parameters ratio} {
    dict with parameters {}
    set a [expr {$C_A/$C_B}]
    set w [expr {2*acos(-1)*$ratio}]
    set re [expr {1 - cos($w)}]
    set im [expr {sin($w)}]
    set zr [expr {cos($w)}]
    set zi [expr {-sin($w)}]
    set qr [expr {$re*$re - $im*$im}]
    set qi [expr {2*$re*$im}]
    set den [expr {$a*($zr*$zr + $zi*$zi)}]
    set dr [expr {($qr*$zr + $qi*$zi)/$den}]
    set di [expr {($qi*$zr - $qr*$zi)/$den}]
    set real [expr {$C_C + $C_E*$re + $C_D*$dr}]
    set imag [expr {$C_E*$im + $C_D*$di}]
    return [expr {$C_G/hypot($real, $imag)}]
}
set parameters [dict replace $ideal MIX_POLE_FAST 1e6]
set dir [build_case offset $parameters]
set base_fast [figure [run_case $dir [list +speed=1 +fc=200e3 +fclk=4e6 +offset=40e3 +t1=0 +t2=1e-9 \
    +t3=300e-6 +tproj=100e-6 +tavg=5e-6 +amp1=2 +amp2=2]] baseband_v]
set expected [expr {2.0/acos(-1)*50e3*2e-6*[biquad_gain $parameters 0.01]/hypot(1, 0.04)}]
check offset_f0 [near $base_fast $expected [expr {0.01*$expected}]] "$base_fast V against $expected V"

# missing parameters fail to build
puts "model_test: missing parameters"
set dir [file join $base missing]
file mkdir $dir
set out [open [file join $dir gophase_params.svh] w]
puts $out "localparam real C_G = 2.0;"
close $out
check missing_parameters [catch {model::build $dir}] ""

exit [summary model_test]
