#!/usr/bin/env tclsh
# Wiring symmetry checks

source [file join [file dirname [info script]] .. measure harness.tcl]

set script [file join $root layout symmetry.tcl]
set cases [file join $root tests cases]

# Run the check on one case and return its exit status and output
proc symmetry {name} {
    global script cases
    set status [catch {exec tclsh $script [file join $cases $name] 2>@1} log]
    return [list $status $log]
}

# Read the printed pair of one net: both capacitances, the difference and the verdict
proc pair {log net} {
    if {[regexp "symmetry: $net +(\\S+) fF +\\S+ +(\\S+) fF +(\\S+)% +(\\S+)" $log -> a b diff verdict]} {
        return [list $a $b $diff $verdict]
    }
    return {}
}

# Known pairs, each within 3%, one of them just under the limit
puts "symmetry_test: known extraction"
lassign [symmetry symmetry_known.spice] status log
check known_passes [expr {$status == 0}] $log
lassign [pair $log outp] a b diff verdict
check known_outp [expr {[near $a 52 1e-6] && [near $b 53 1e-6] && [near $diff 1.90 0.01]}] $log
lassign [pair $log foldp] a b diff verdict
check known_foldp [expr {[near $a 62 1e-6] && [near $b 63 1e-6] && [near $diff 1.60 0.01]}] $log
lassign [pair $log loadp] a b diff verdict
check known_loadp_near_limit [expr {[near $diff 2.96 0.01] && $verdict eq "pass"}] $log
lassign [pair $log inp] a b diff verdict
check known_inp_larger [expr {[near $a 20 1e-6] && [near $b 19.5 1e-6] && [near $diff 2.53 0.01]}] $log

# One pair outside 3%, with either side the larger
foreach {name a_expected b_expected} {symmetry_outside_p.spice 21 20 symmetry_outside_n.spice 20 21} {
    puts "symmetry_test: $name"
    lassign [symmetry $name] status log
    check ${name}_fails [expr {$status != 0}] $log
    lassign [pair $log inp] a b diff verdict
    check ${name}_pair [expr {[near $a $a_expected 1e-6] && [near $b $b_expected 1e-6] && \
        [near $diff 4.88 0.01] && $verdict eq "FAIL"}] $log
    lassign [pair $log outp] a b diff verdict
    check ${name}_others_pass [expr {$verdict eq "pass"}] $log
}

# Pairs named on the command line replace the default ones
puts "symmetry_test: pairs given"
set status [catch {exec tclsh $script [file join $cases symmetry_outside_p.spice] outp outn foldp foldn 2>@1} log]
check given_pairs_pass [expr {$status == 0 && [llength [pair $log outp]] && [llength [pair $log inp]] == 0}] $log
set status [catch {exec tclsh $script [file join $cases symmetry_outside_p.spice] inn inp 2>@1} log]
lassign [pair $log inn] a b diff verdict
check given_pair_order [expr {$status != 0 && [near $a 20 1e-6] && [near $b 21 1e-6] && $verdict eq "FAIL"}] $log
set status [catch {exec tclsh $script [file join $cases symmetry_known.spice] outp 2>@1} log]
check odd_pairs_refused [expr {$status != 0 && [regexp {usage} $log]}] $log

# Refuse a missing net, a garbled value and a missing file
puts "symmetry_test: bad input"
lassign [symmetry symmetry_missing.spice] status log
check missing_net_fails [expr {$status != 0 && [regexp {no capacitance on inn} $log]}] $log
lassign [symmetry symmetry_garbled.spice] status log
check garbled_fails [expr {$status != 0 && [regexp {unreadable} $log]}] $log
lassign [symmetry no_such_extraction.spice] status log
check missing_file_fails [expr {$status != 0}] $log

exit [summary symmetry_test]
