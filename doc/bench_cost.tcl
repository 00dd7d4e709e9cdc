#!/usr/bin/env tclsh
# Bench run times from signoff run folders

# A run folder holds its command line (run.log.cmd or command.log.cmd), written when the run
# starts, and its log, last written when it ends. The difference of their modification times is
# the run's wall time, which equals its CPU time on one thread when no more runs than cores share
# the machine.

proc usage {} {
    puts "usage: bench_cost.tcl SPEC_FOLDER ?CORNER ...?"
    exit 2
}

proc fail {message} {
    puts "bench_cost error: $message"
    exit 1
}

# return the run time of one run folder in seconds
proc run_time {folder} {
    foreach stem {run command} {
        set started [file join $folder $stem.log.cmd]
        set ended [file join $folder $stem.log]
        if {[file exists $started]} {
            if {![file exists $ended]} { fail "$folder has $stem.log.cmd but no $stem.log" }
            set seconds [expr {[file mtime $ended] - [file mtime $started]}]
            if {$seconds < 0} { fail "$folder: $stem.log is older than its command" }
            return $seconds
        }
    }
    fail "$folder holds no run.log.cmd or command.log.cmd"
}

# tell whether a run folder's name is a corner, alone or with a sample or a parameter after it
proc in_corner {name corner} {
    return [expr {$name eq $corner || [string match "${corner}_*" $name]}]
}

if {$argc < 1} usage
set spec [lindex $argv 0]
set corners [lrange $argv 1 end]
if {[llength $corners] == 0} { set corners {tt ff_cold} }
if {![file isdirectory $spec]} { fail "$spec is not a folder" }

set benches [lsort [glob -nocomplain -types d -directory $spec *]]
if {[llength $benches] == 0} { fail "$spec holds no bench folders" }

# sum each bench's runs, and its mean run at each named corner
puts "bench_cost: reading [llength $benches] benches in $spec"
set header "| bench | runs | total (s) |"
set rule "|---|---|---|"
foreach corner $corners {
    append header " $corner, one run (s) |"
    append rule "---|"
}
puts $header
puts $rule
set grand 0
set count 0
foreach bench $benches {
    set runs [lsort [glob -nocomplain -types d -directory $bench *]]
    if {[llength $runs] == 0} { fail "[file tail $bench] holds no run folders" }
    set total 0
    set entries {}
    foreach run $runs {
        set seconds [run_time $run]
        incr total $seconds
        lappend entries [list [file tail $run] $seconds]
    }
    set line ""
    foreach corner $corners {
        set sum 0
        set found 0
        foreach entry $entries {
            lassign $entry name seconds
            if {[in_corner $name $corner]} {
                incr sum $seconds
                incr found
            }
        }
        append line [expr {$found ? " [format %.0f [expr {double($sum)/$found}]] |" : " |"}]
    }
    puts "| [file tail $bench] | [llength $runs] | $total |$line"
    incr grand $total
    incr count [llength $runs]
}
puts "bench_cost: total $grand s ([format %.1f [expr {$grand/60.0}]] CPU-minutes) over $count runs"
