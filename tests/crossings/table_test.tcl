#!/usr/bin/env tclsh
# Crossings table checks

source [file join [file dirname [info script]] .. measure harness.tcl]

proc table {name} {
    global root
    set status [catch {exec tclsh [file join $root crossings table.tcl] [file join $root tests cases $name] 2>@1} log]
    return [list $status $log]
}

# known values, a quoted field with a comma, and a swept row
puts "table_test: known values"
lassign [table crossings_values.csv] status log
check known_runs [expr {!$status}] $log
check known_header [regexp {\| row \| unit \| ss_cold_low_rc \| ff_hot_low_vdd \|} $log] $log
check known_pole [regexp {\| mixer_pole \| kHz \| 95.0 \| 86.2 \|} $log] $log
check quoted_field [regexp {\| offset_fast 3sigma of 10 samples \| mV \| 9.1 \| not run \|} $log] $log
check swept_row [regexp {\| headroom_margin speed=1 \| mV \| not run \| 35.1 \|} $log] $log

# an unclosed quote and a missing file fail
puts "table_test: bad inputs"
lassign [table crossings_garbled.csv] status log
check garbled_fails [expr {$status && [regexp {can't parse} $log]}] $log
lassign [table no_such.csv] status log
check missing_fails [expr {$status && [regexp {can't read} $log]}] $log

exit [summary table_test]
