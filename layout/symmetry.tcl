#!/usr/bin/env tclsh
# Wiring symmetry of a drawn cell

# Every other net is an AC ground here, so the capacitance of a net to ground is the sum of all
# extracted capacitors that touch it. A pair passes when its two sides differ by at most 3% of
# their mean.

set pairs {outp outn foldp foldn loadp loadn inp inn}
set limit_pct 3.0

proc fail {message} {
    puts stderr "symmetry: $message"
    exit 1
}

source [file join [file dirname [info script]] spice_number.tcl]

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: symmetry.tcl EXTRACTED.spice ?\"P N ...\"?"
    exit 2
}
set path [lindex $argv 0]
if {[llength $argv] == 2} {
    set pairs [lindex $argv 1]
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        fail "the net list must hold pairs: $pairs"
    }
}
if {![file readable $path]} {
    fail "cannot read $path"
}
set handle [open $path r]
set lines [split [read $handle] "\n"]
close $handle
puts "symmetry: reading $path"

# Sum the capacitors on each net
set total [dict create]
set count 0
foreach line $lines {
    set line [string trim $line]
    if {![string match -nocase c* $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 4} {
        fail "unreadable capacitor line: $line"
    }
    lassign $words name a b text
    set value [spice_number $text]
    if {$value eq "" || $value < 0} {
        fail "unreadable capacitance '$text' in: $line"
    }
    foreach net [list $a $b] {
        if {![dict exists $total $net]} {
            dict set total $net 0.0
        }
        dict set total $net [expr {[dict get $total $net] + $value}]
    }
    incr count
}
if {$count == 0} {
    fail "no capacitors in $path"
}

# Compare each pair
set worst 0.0
set status 0
foreach {p n} $pairs {
    foreach net [list $p $n] {
        if {![dict exists $total $net] || [dict get $total $net] <= 0} {
            fail "no capacitance on $net"
        }
    }
    set cp [expr {[dict get $total $p] * 1e15}]
    set cn [expr {[dict get $total $n] * 1e15}]
    set diff [expr {200.0 * abs($cp - $cn) / ($cp + $cn)}]
    set verdict [expr {$diff <= $limit_pct ? "pass" : "FAIL"}]
    if {$diff > $limit_pct} {
        set status 1
    }
    puts [format "symmetry: %-8s %8.2f fF  %-8s %8.2f fF  %5.2f%%  %s" $p $cp $n $cn $diff $verdict]
}
if {$status} {
    puts "symmetry: a pair differs by more than $limit_pct%"
} else {
    puts "symmetry: every pair within $limit_pct%"
}
exit $status
