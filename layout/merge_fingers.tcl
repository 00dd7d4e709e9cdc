#!/usr/bin/env tclsh
# Finger merge of an extracted netlist

# Magic writes every finger as its own device, which makes the benches that hold the biquad
# two to three times slower. This folds the fingers of each device back into one instance with
# nf fingers and their summed width and junctions, drops the shorted dummies, and keeps every
# wiring capacitor as extracted. Series resistor units stay as drawn.
#
# Given the schematic too, each merged device takes the name and drain of the one schematic
# device on the same model and nets, so that a bench can probe it by name.

proc usage {} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice ?SCHEMATIC.spice?"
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

# Read the MOS devices of one subcircuit of a schematic: name, nodes and model
proc read_schematic {path cell} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase ".subckt" [lindex $words 0]]} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {[string match -nocase ".ends*" [lindex $words 0]]} {
            set inside 0
            continue
        }
        if {$inside && [regexp {^[Xx]} $line] && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            lappend devices [lrange $words 0 5]
        }
    }
    if {![llength $devices]} {
        fail "no transistor of $cell in $path"
    }
    return $devices
}

# Read the extracted netlist
if {[llength $argv] ni {2 3}} {
    usage
}
lassign $argv source_path merged_path schematic_path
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
        # MIM and resistor units and anything else pass through, less shorted dummies
        set words [regexp -all -inline {\S+} $trimmed]
        if {[regexp {cap_mim|res_} $trimmed] && [lindex $words 1] eq [lindex $words 2]} {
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

# Name each group after its schematic device, where exactly one has its model and nets
set names [dict create]
if {$schematic_path ne ""} {
    set cell [lindex [regexp -all -inline {\S+} $subckt] 1]
    set schematic [read_schematic $schematic_path $cell]
    foreach key $order {
        lassign $key model gate bulk channel
        set found {}
        foreach device $schematic {
            lassign $device name drain sgate source sbulk smodel
            if {$smodel eq $model && $sgate eq $gate && $sbulk eq $bulk \
                    && [lsort [list $drain $source]] eq $channel} {
                lappend found [list $name $drain]
            }
        }
        if {[llength $found] == 1} {
            lassign [lindex $found 0] name drain
            if {[dict exists $names $name]} {
                fail "two merged devices match $name of the schematic"
            }
            dict set names $name $key
            dict set names $key [list $name $drain]
        }
    }
    puts "merge_fingers: [expr {[dict size $names] / 2}] devices named from $schematic_path"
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
    set name [format "X%s%d" [expr {$schematic_path eq "" ? "M" : "U"}] $index]
    if {[dict exists $names $key]} {
        lassign [dict get $names $key] name drain
        if {$drain ne [dict get $group drain]} {
            dict set group source [dict get $group drain]
            dict set group drain $drain
            foreach {a b} {ad as pd ps} {
                set keep [dict get $group $a]
                dict set group $a [dict get $group $b]
                dict set group $b $keep
            }
        }
    }
    set line [format "%s %s %s %s %s %s w=%.6g l=%s" $name [dict get $group drain] $gate \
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
