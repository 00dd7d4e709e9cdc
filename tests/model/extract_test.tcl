#!/usr/bin/env tclsh
# Model parameter extraction checks

source [file join [file dirname [info script]] .. measure harness.tcl]
source [file join $root model extract.tcl]
set work [file join $root build tests model]
file mkdir $work

proc within {value expected relative} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {abs($value - $expected) <= $relative*abs($expected)}]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} { return 0 }
    return [regexp -nocase $pattern $message]
}

proc write_deck {name lines} {
    global work
    file mkdir [file join $work $name]
    set path [file join $work $name $name.sp]
    set out [open $path w]
    puts $out "* model extraction case $name"
    foreach line $lines { puts $out $line }
    puts $out ".end"
    close $out
    return $path
}

# fit a known polynomial
puts "extract_test: least-squares fit"
set xs {}
set ys {}
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$k*0.5}]
    lappend xs $x
    lappend ys [expr {0.049*$x - 2.5e-4*$x*$x + 3.0e-6*$x*$x*$x}]
}
lassign [extract::fit $xs $ys {1 2 3}] c1 c2 c3
check fit_known [expr {[within $c1 0.049 1e-9] && [within $c2 -2.5e-4 1e-7] && [within $c3 3.0e-6 1e-6]}] \
    "$c1 $c2 $c3"

# read SPICE numbers
puts "extract_test: SPICE numbers"
check number_suffixes [expr {[within [extract::number 20f] 20e-15 1e-12] && [within [extract::number 1.5meg] 1.5e6 1e-12]
    && [within [extract::number 6.92] 6.92 1e-12] && [within [extract::number 2.5K] 2500 1e-12]}] \
    "[extract::number 20f] [extract::number 1.5meg]"
check number_garbled [fails {extract::number abc} {not a SPICE number}] ""

# a garbled or missing sweep table fails
puts "extract_test: sweep tables"
check table_garbled [fails {extract::table [file join $root tests cases model_dc_garbled.txt] 3} garbled] ""
check table_missing [fails {extract::table [file join $work no_such_table.txt] 3} missing] ""

# front end of known gain and poles, through the bench's own deck
puts "extract_test: behavioural front end"
set path [write_deck frontend_known [list \
    ".include [file join $root tests cases model_frontend_known.cir]" \
    ".param vdd=1.8 fclk=4meg speed=1 tstep=12u istep=5u tstop=32u" \
    ".include [file join $root model frontend.cir]"]]
set front {}
if {[catch {
    set log [extract::run_deck $path]
    set front [extract::front_end $log [file join [file dirname $path] frontend_dc.txt]]
} message]} {
    puts "front end run failed: $message"
}
proc front {name} {
    global front
    if {[dict exists $front $name]} { return [dict get $front $name] }
    return none
}
check tia_rf [within [front r_f] 40e3 1e-3] [front r_f]
check tia_k2 [within [front tia_k2] -4000 0.02] [front tia_k2]
check tia_pole [within [front f_tia] 2e6 0.02] [front f_tia]
check tia_lag [within [front tia_lag] [expr {atan(0.1)*180/acos(-1)}] 0.01] [front tia_lag]
check mixer_load [within [front load] [expr {1.2/1.235}] 2e-3] [front load]
check mixer_gain [within [front g_mix] [expr {1.05*1.2/1.235}] 2e-3] [front g_mix]
check mixer_k3 [within [front mix_k3] -0.1 0.03] [front mix_k3]
check mixer_pole [within [front f_mix] [expr {1.235e6/(2*acos(-1)*35e3*1.2e6*65e-12)}] 0.01] [front f_mix]
check vcm_out [within [front vcm_out] 0.9 1e-6] [front vcm_out]

# OTA of known gain in the loop bench, both ranges
puts "extract_test: behavioural OTA gains"
foreach {range speed period expected} {fast 1 250n 72.396 slow 0 2u 67.959} {
    set path [write_deck ota_$range [list \
        ".include [file join $root tests cases ota_known.cir]" \
        ".param vdd=1.8 speed=$speed period=$period" \
        ".include [file join $root benches ota_bias.inc]" \
        ".include [file join $root benches ota_loops.inc]" \
        ".include [file join $root model ota_gain.cir]"]]
    set gains {}
    catch {set gains [extract::ota_gains [extract::run_deck $path]]} message
    set a0 [expr {[dict exists $gains a0_1] ? 20*log10([dict get $gains a0_1]) : "none"}]
    check ota_gain_$range [expr {[string is double -strict $a0] && abs($a0 - $expected) < 0.05}] "$a0 dB"
}

# MIM values through the bench's own deck
puts "extract_test: MIM values"
set path [file join $work mim_known.sp]
extract::mim_deck $path [file join $root tests cases model_mim_known.cir] {{6.92 6.92} {10 5}}
set values [extract::figures [extract::run_deck $path]]
check mim_known [expr {[within [extract::need $values mim_0] [expr {2e-15*6.92*6.92}] 1e-4]
    && [within [extract::need $values mim_1] 100e-15 1e-4]}] $values

# biquad capacitors by role from the project's netlist
puts "extract_test: biquad capacitors"
set capacitors [concat [extract::capacitors [file join $root cells bq.spice]] \
    [extract::capacitors [file join $root cells bq_array.spice]]]
set unit [expr {2e-15*6.92*6.92}]
set caps [extract::biquad $capacitors [dict create {6.92 6.92} $unit]]
set expected [dict create C_G 2 C_A 1 C_C 1 C_E 22 C_D 16 C_B 16]
set ok 1
foreach {role units} $expected {
    if {![within [dict get $caps $role] [expr {$units*$unit}] 1e-9]} { set ok 0 }
}
check biquad_units $ok $caps
check biquad_wire [expr {[within [dict get $caps C_X1] 6e-15 1e-9] && [within [dict get $caps C_X2] 6e-15 1e-9]}] $caps
check biquad_unbalanced [fails {extract::biquad [extract::capacitors [file join $root tests cases model_bq_unbalanced.spice]] \
    [dict create {6.92 6.92} 1e-13]} differs] ""
check biquad_garbled [fails {extract::capacitors [file join $root tests cases model_bq_garbled.spice]} {without w and l}] ""

exit [summary extract_test]
