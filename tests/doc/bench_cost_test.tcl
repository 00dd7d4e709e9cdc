#!/usr/bin/env tclsh
# Bench run time checks

source [file join [file dirname [info script]] .. measure harness.tcl]

set cases [file join $root build tests bench_cost]

proc cost {args} {
    global root
    catch {exec tclsh [file join $root doc bench_cost.tcl] {*}$args 2>@1} log
    return $log
}

# write a run folder whose log ends the given seconds after its command
proc run_folder {spec bench run seconds {stem run}} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    foreach name [list $stem.log.cmd $stem.log] {
        close [open [file join $folder $name] w]
    }
    set start 1700000000
    file mtime [file join $folder $stem.log.cmd] $start
    file mtime [file join $folder $stem.log] [expr {$start + $seconds}]
}

# known run times: one run a corner, samples, a command bench
puts "bench_cost_test: known run folders"
file delete -force $cases
set spec [file join $cases known]
run_folder $spec channel tt 100
run_folder $spec channel ff_cold 250
run_folder $spec dark tt_sample_1 40
run_folder $spec dark tt_sample_2 60
run_folder $spec dark ss_cold_sample_1 10
run_folder $spec model tt 30 command
set log [cost $spec]
check channel_row [regexp {\| channel \| 2 \| 350 \| 100 \| 250 \|} $log] $log
check sample_mean [regexp {\| dark \| 3 \| 110 \| 50 \| \|} $log] $log
check command_bench [regexp {\| model \| 1 \| 30 \| 30 \| \|} $log] $log
check known_total [regexp {total 490 s \(8\.2 CPU-minutes\) over 6 runs} $log] $log

# named corners in the other order
set log [cost $spec ss_cold tt]
check corner_order [regexp {\| dark \| 3 \| 110 \| 10 \| 50 \|} $log] $log

# a log older than its command, a missing log, an empty bench and a missing folder fail
puts "bench_cost_test: bad run folders"
set spec [file join $cases swapped]
run_folder $spec channel tt -5
check swapped_fails [regexp {bench_cost error: .* older than its command} [cost $spec]] ""
set spec [file join $cases unfinished]
run_folder $spec channel tt 10
file delete [file join $spec channel tt run.log]
check missing_log_fails [regexp {bench_cost error: .* but no run.log} [cost $spec]] ""
set spec [file join $cases empty]
file mkdir [file join $spec channel]
check empty_bench_fails [regexp {bench_cost error: channel holds no run folders} [cost $spec]] ""
set spec [file join $cases foreign]
file mkdir [file join $spec channel tt]
check foreign_fails [regexp {bench_cost error: .* holds no run.log.cmd} [cost $spec]] ""
check missing_fails [regexp {bench_cost error: .* is not a folder} [cost [file join $cases none]]] ""

exit [summary bench_cost_test]
