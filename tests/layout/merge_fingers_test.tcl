#!/usr/bin/env tclsh
# Finger merge checks

source [file join [file dirname [info script]] .. measure harness.tcl]

set script [file join $root layout merge_fingers.tcl]
set cases [file join $root tests cases]

# Run the merge and return its exit status and output
proc merge {input output args} {
    global script
    set status [catch {exec tclsh $script $input $output {*}$args 2>@1} log]
    return [list $status $log]
}

# Find the one device line on the given nodes
proc device {text nodes} {
    set found {}
    foreach line [split $text \n] {
        if {[string match "X* $nodes *" $line]} {
            lappend found $line
        }
    }
    return $found
}

proc value {line key} {
    if {[regexp " $key=(\\S+)" $line -> value]} {
        return $value
    }
    return {}
}

# Merge two fingers, one of them flipped, beside a dummy, a lone device and two MIM units
puts "merge_fingers_test: known netlist"
set output [file join $work merge_known.spice]
file delete $output
lassign [merge [file join $cases merge_known.spice] $output] status log
check known_runs [expr {$status == 0}] $log
set text [expr {[file exists $output] ? [slurp $output] : ""}]

set merged [device $text "a g vss vss sky130_fd_pr__nfet_01v8"]
check known_one_nfet [expr {[llength $merged] == 1}] $merged
set merged [lindex $merged 0]
check known_width [near [value $merged w] 8 1e-9] $merged
check known_fingers [expr {[value $merged nf] eq "2"}] $merged
check known_drain_area [near [value $merged ad] 2.7 1e-9] $merged
check known_source_area [near [value $merged as] 0.9 1e-9] $merged
check known_drain_perimeter [near [value $merged pd] 17.4 1e-9] $merged
check known_source_perimeter [near [value $merged ps] 6.3 1e-9] $merged

set lone [device $text "b g vdd vdd sky130_fd_pr__pfet_01v8_lvt"]
check known_lone_pfet [expr {[llength $lone] == 1 && [value [lindex $lone 0] nf] eq ""}] $lone
check known_dummy_dropped [expr {[llength [device $text "vss vss vss vss"]] == 0}] $text
check known_mim_kept [expr {[llength [device $text "a b sky130_fd_pr__cap_mim_m3_1"]] == 1}] $text
check known_mim_dummy_dropped [expr {[llength [device $text "vss vss sky130_fd_pr__cap_mim_m3_1"]] == 0}] $text
check known_capacitors [expr {[regexp {Cw0 a b 1.5e-15} $text] && [regexp {Cw1 a vss 0.2f} $text]}] $text

# Name devices from the schematic, turning a flipped one to its schematic drain, and keep an
# ambiguous one, the resistor units and no shorted resistor dummy
puts "merge_fingers_test: schematic names"
set output [file join $work merge_named.spice]
file delete $output
lassign [merge [file join $cases merge_named.spice] $output [file join $cases merge_named_schematic.spice]] status log
check named_runs [expr {$status == 0}] $log
set text [expr {[file exists $output] ? [slurp $output] : ""}]
set named [lindex [device $text "a g vss vss sky130_fd_pr__nfet_01v8"] 0]
check named_nfet [expr {[string match "XMN *" $named] && [value $named nf] eq "2" \
    && [near [value $named ad] 2.7 1e-9] && [near [value $named as] 0.9 1e-9]}] $named
set named [lindex [device $text "b g vdd vdd sky130_fd_pr__pfet_01v8_lvt"] 0]
check named_pfet_turned [expr {[string match "XMP *" $named] && [near [value $named ad] 1.16 1e-9] \
    && [near [value $named as] 2.32 1e-9] && [near [value $named pd] 8.29 1e-9] \
    && [near [value $named ps] 16.58 1e-9]}] $named
set ambiguous [lindex [device $text "c g vss vss sky130_fd_pr__nfet_01v8"] 0]
check named_ambiguous_kept [expr {[regexp {^XU\d+ } $ambiguous]}] $ambiguous
check named_units_kept [expr {[regexp {\nX5 a r1 vss } $text] && [regexp {\nX6 r1 b vss } $text]}] $text
check named_dummy_dropped [expr {![regexp {vss vss vss sky130_fd_pr__res} $text]}] $text
check named_no_other_cell [expr {![regexp {XMX} $text]}] $text

# Refuse a schematic that is missing or holds no transistor of the cell
lassign [merge [file join $cases merge_named.spice] $output [file join $cases no_such_schematic.spice]] status log
check named_missing_schematic_fails [expr {$status != 0}] $log
lassign [merge [file join $cases merge_named.spice] $output [file join $cases symmetry_known.spice]] status log
check named_foreign_schematic_fails [expr {$status != 0 && [regexp {no transistor of cell} $log]}] $log

# Refuse a garbled value and a missing file
puts "merge_fingers_test: bad input"
lassign [merge [file join $cases merge_garbled.spice] [file join $work merge_garbled.spice]] status log
check garbled_fails [expr {$status != 0}] $log
lassign [merge [file join $cases no_such_netlist.spice] [file join $work merge_missing.spice]] status log
check missing_fails [expr {$status != 0}] $log

exit [summary merge_fingers_test]
