#!/usr/bin/env tclsh
# Conversion gain plot data checks

source [file join [file dirname [info script]] .. measure harness.tcl]

set script [file join $root doc conv_gain_data.tcl]
set known [slurp [file join $root tests cases conv_gain_values.csv]]

# write a values file, convert it, and return the status and the data lines
proc convert {name text} {
    global script work
    set input [file join $work $name.csv]
    set output [file join $work $name.dat]
    file delete $output
    if {$text ne ""} {
        set channel [open $input w]
        puts -nonewline $channel $text
        close $channel
    }
    set status [catch {exec tclsh $script $input $output 2>@1} log]
    set lines {}
    if {[file exists $output]} {
        foreach line [split [slurp $output] \n] {
            if {$line ne "" && ![string match "#*" $line]} { lappend lines $line }
        }
    }
    return [list $status $lines $log]
}

# known file: corners in order, 0.5 uA before 5 uA, the tt-only rows left out
puts "conv_gain_data_test: known values"
lassign [convert known $known] status lines log
check known_runs [expr {$status == 0}] $log
check known_tt [expr {[lindex $lines 0] eq "0 tt 96.1 95.9 95.8 95.6"}] $lines
check known_ss_cold [expr {[lindex $lines 1] eq "1 ss_cold 96.9 96.7 96.5 96.3"}] $lines
check known_count [expr {[llength $lines] == 2}] $lines

# broken inputs fail
proc fails {name text} {
    puts "conv_gain_data_test: $name"
    lassign [convert $name $text] status lines log
    check $name [expr {$status != 0}] "converted: $lines"
}
file delete [file join $work missing.csv]
fails missing ""
fails header [string map {row,where value,where} $known]
fails one_value [string map {"conv_gain_slow,ss_cold,96.3,dBOhm,schematic\n" ""} $known]
fails three_values "${known}conv_gain_fast,tt,96.0,dBOhm,schematic\n"
fails no_slow_corner [string map {conv_gain_slow,ss_cold conv_gain_slow,ss_hot} $known]
fails garbled [string map {96.7 9x6.7} $known]
fails no_rows [string map {conv_gain_fast, other_fast, conv_gain_slow, other_slow,} $known]

exit [summary conv_gain_data_test]
