#!/usr/bin/env tclsh
# Finger merge of an extracted netlist

# Magic writes every finger as its own device, which makes the benches that hold the biquad
# two to three times slower. This folds the fingers of each device back into one instance with
# nf fingers and their summed width and junctions, drops the shorted dummies, and keeps every
# wiring capacitor as extracted.

proc usage {} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

source [file join [file dirname [info script]] spice_number.tcl]

# Split a device line into its nodes, model and parameters
proc parse_mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        fail "short device line: $line"
    }
    lassign $words name drain gate source bulk model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key text]} {
            fail "unreadable parameter '$word' in: $line"
        }
        set value [spice_number $text]
        if {$value eq ""} {
            fail "unreadable value '$text' in: $line"
        }
        dict set params $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            fail "no $key in: $line"
        }
    }
    if {[dict exists $params nf] || [dict exists $params m]} {
        fail "device already has nf or m: $line"
    }
    return [list $name $drain $gate $source $bulk $model $params]
}

# Read the extracted netlist
if {[llength $argv] != 2} {
    usage
}
lassign $argv source_path merged_path
if {![file readable $source_path]} {
    fail "cannot read $source_path"
}
set handle [open $source_path r]
set lines [split [read $handle] "\n"]
close $handle
puts "merge_fingers: reading $source_path"

set header {}
set capacitors {}
set others {}
set groups [dict create]
set order {}
set subckt ""
set ends ""
set fingers 0
set dummies 0

foreach line $lines {
    set trimmed [string trim $line]
    if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
        if {$subckt eq ""} {
            lappend header $line
        }
        continue
    }
    if {[string match -nocase ".subckt *" $trimmed]} {
        set subckt $trimmed
        continue
    }
    if {[string match -nocase ".ends*" $trimmed]} {
        set ends $trimmed
        continue
    }
    if {$subckt eq "" || $ends ne ""} {
        fail "line outside the subcircuit: $trimmed"
    }
    set kind [string toupper [string index $trimmed 0]]
    if {$kind eq "C"} {
        lappend capacitors $trimmed
        continue
    }
    if {$kind ne "X"} {
        fail "unexpected element: $trimmed"
    }
    if {![regexp {sky130_fd_pr__[np]fet_\S+} $trimmed]} {
        # MIM units and anything else pass through, less shorted dummies
        set words [regexp -all -inline {\S+} $trimmed]
        if {[regexp {cap_mim} $trimmed] && [lindex $words 1] eq [lindex $words 2]} {
            incr dummies
            continue
        }
        lappend others $trimmed
        continue
    }

    # Group the fingers of one device: same model, gate, bulk, finger size and channel nodes
    lassign [parse_mos $trimmed] name drain gate source bulk model params
    incr fingers
    if {$drain eq $source && $gate eq $drain} {
        incr dummies
        continue
    }
    set channel [lsort [list $drain $source]]
    set key [list $model $gate $bulk $channel [dict get $params w] [dict get $params l]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create drain $drain source $source count 0 \
            ad 0.0 as 0.0 pd 0.0 ps 0.0]
        lappend order $key
    }
    set group [dict get $groups $key]
    set group_drain [dict get $group drain]

    # Keep each junction on its own node when a finger is flipped
    if {$drain eq $group_drain} {
        set on_drain [list [dict get $params ad] [dict get $params pd]]
        set on_source [list [dict get $params as] [dict get $params ps]]
    } else {
        set on_drain [list [dict get $params as] [dict get $params ps]]
        set on_source [list [dict get $params ad] [dict get $params pd]]
    }
    dict incr group count
    dict set group ad [expr {[dict get $group ad] + [lindex $on_drain 0]}]
    dict set group pd [expr {[dict get $group pd] + [lindex $on_drain 1]}]
    dict set group as [expr {[dict get $group as] + [lindex $on_source 0]}]
    dict set group ps [expr {[dict get $group ps] + [lindex $on_source 1]}]
    dict set groups $key $group
}
if {$subckt eq "" || $ends eq ""} {
    fail "no complete .subckt in $source_path"
}
if {$fingers == 0} {
    fail "no transistor in $source_path"
}

# Write one device a group
file mkdir [file dirname $merged_path]
set out [open $merged_path w]
puts $out "* [string range [lindex $header 0] 2 end], fingers merged by merge_fingers.tcl"
puts $out $subckt
set index 0
foreach key $order {
    lassign $key model gate bulk channel width length
    set group [dict get $groups $key]
    set count [dict get $group count]
    set total [expr {$width*$count}]
    set line [format "XM%d %s %s %s %s %s w=%.6g l=%s" $index [dict get $group drain] $gate \
        [dict get $group source] $bulk $model $total $length]
    if {$count > 1} {
        append line " nf=$count"
    }
    append line [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" [dict get $group ad] \
        [dict get $group as] [dict get $group pd] [dict get $group ps]]
    puts $out $line
    incr index
}
foreach line $others {
    puts $out $line
}
foreach line $capacitors {
    puts $out $line
}
puts $out $ends
close $out
puts "merge_fingers: $fingers fingers into $index devices, $dummies shorted dummies dropped,\
    [llength $capacitors] capacitors kept, written to $merged_path"
