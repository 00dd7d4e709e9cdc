#!/usr/bin/env tclsh
# Ambient-light limit checks

source [file join [file dirname [info script]] .. measure harness.tcl]

set cases [file join $root build tests ambient_limit]
file mkdir $cases
set known [slurp [file join $root tests cases ambient_values.csv]]

proc limit {path range} {
    global root
    set status [catch {exec tclsh [file join $root doc ambient_limit.tcl] $path $range 2>@1} log]
    return [list $status $log]
}

# write a copy of the known values with some lines changed or dropped
proc variant {name edits} {
    global cases known
    set text $known
    foreach {pattern replacement} $edits {
        set text [regsub -all -line -- $pattern $text $replacement]
    }
    set path [file join $cases $name.csv]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc figure_at {log corner} {
    if {[regexp "fast range at $corner: (\\S+) uA, where (\[^\\n\]+)" $log -> value cause]} {
        return [list $value $cause]
    }
    return {}
}

# known sweep: the gain moves 1 dB at 10 uA at tt, a margin reaches zero at 7.33 uA at ss_cold
puts "ambient_limit_test: known sweep"
lassign [limit [file join $root tests cases ambient_values.csv] fast] status log
lassign [figure_at $log tt] value cause
check tt_known [expr {$status == 0 && [near $value 10.0 0.01] && $cause eq "the gain moves by 1 dB"}] $log
lassign [figure_at $log ss_cold] value cause
check ss_cold_known [expr {[near $value 7.333 0.01] && $cause eq "a saturation margin reaches zero"}] $log
check ripple_printed [regexp {\| 8 \| 95\.400 \| -0\.600 \| 60\.0 \| -6\.20 \|} $log] $log

# both bounds crossed between the same points, the earlier one wins in either order
puts "ambient_limit_test: gain before margin"
lassign [limit [variant gain_first {{^(ambient_margin,tt idc=12u speed=1.0),40.0} {\1,-20.0}}] fast] status log
lassign [figure_at $log tt] value cause
check gain_first [expr {[near $value 10.0 0.01] && $cause eq "the gain moves by 1 dB"}] $log
puts "ambient_limit_test: margin before gain"
lassign [limit [variant margin_first {{^(ambient_margin,tt idc=12u speed=1.0),40.0} {\1,-180.0}}] fast] status log
lassign [figure_at $log tt] value cause
check margin_first [expr {[near $value 9.0 0.01] && $cause eq "a saturation margin reaches zero"}] $log

# a gain that rises by 1 dB counts as well
puts "ambient_limit_test: rising gain"
lassign [limit [variant rising {{^(ambient_gain_fast,tt idc=8u speed=1.0),95.4} {\1,96.6} {^(ambient_gain_fast,tt idc=12u speed=1.0),94.6} {\1,97.4}}] fast] status log
lassign [figure_at $log tt] value cause
check rising [expr {[near $value 10.0 0.01] && $cause eq "the gain moves by 1 dB"}] $log

# a sweep that stops short fails at that corner
puts "ambient_limit_test: sweep short of the limit"
lassign [limit [variant short {{^ambient_\w+,\w+ idc=12u.*\n} {}}] fast] status log
check short_fails [expr {$status != 0 && [regexp {error: at tt the sweep ends at 8 uA} $log] && [figure_at $log ss_cold] ne ""}] $log

# a missing value, a garbled line, a missing reference point and the wrong range fail
puts "ambient_limit_test: margin missing at one point"
lassign [limit [variant missing {{^ambient_margin,tt idc=4u.*\n} {}}] fast] status log
check missing_fails [expr {$status != 0 && [regexp {error: the margin is missing at tt, 4 uA} $log]}] $log
puts "ambient_limit_test: no ripple row"
lassign [limit [variant no_ripple {{^ambient_ripple_fast,.*\n} {}}] fast] status log
check no_ripple_fails [expr {$status != 0 && [regexp {error: .* holds no ambient_ripple_fast values} $log]}] $log
puts "ambient_limit_test: garbled value"
lassign [limit [variant garbled {{^(ambient_gain_fast,tt idc=8u speed=1.0),95.4} {\1,nine}}] fast] status log
check garbled_fails [expr {$status != 0 && [regexp {error: line \d+ has no number} $log]}] $log
puts "ambient_limit_test: no point without ambient DC"
lassign [limit [variant no_reference {{^ambient_\w+,\w+ idc=0\.0.*\n} {}}] fast] status log
check no_reference_fails [expr {$status != 0 && [regexp {error: the sweep has no point without ambient DC} $log]}] $log
puts "ambient_limit_test: slow range asked of fast values"
lassign [limit [file join $root tests cases ambient_values.csv] slow] status log
check range_fails [expr {$status != 0 && [regexp {error: line \d+ is not of the slow range} $log]}] $log
puts "ambient_limit_test: margin of the other range"
lassign [limit [variant other_speed {{^(ambient_margin,tt idc=4u) speed=1.0} {\1 speed=0.0}}] fast] status log
check speed_fails [expr {$status != 0 && [regexp {error: line \d+ is not of the fast range} $log]}] $log
puts "ambient_limit_test: missing file"
lassign [limit [file join $cases nofile.csv] fast] status log
check file_fails [expr {$status != 0 && [regexp {error: can't read} $log]}] $log

exit [summary ambient_limit_test]
