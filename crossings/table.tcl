# Crossings table

package require csv

set path [lindex $argv 0]
if {[catch {open $path} channel]} {
    puts stderr "crossings: can't read $path"
    exit 1
}
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "crossings: unexpected header in $path: $header"
    exit 1
}

# Collect the figures by row and crossing
set rows {}
set corners {}
while {[gets $channel line] >= 0} {
    if {$line eq ""} continue
    if {![csv::iscomplete $line]} {
        puts stderr "crossings: can't parse line: $line"
        exit 1
    }
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        puts stderr "crossings: can't parse line: $line"
        exit 1
    }
    lassign $fields row where value unit
    regexp {^([^ ,]+),? *(.*)$} $where -> corner sweep
    if {$sweep ne ""} { set row "$row $sweep" }
    if {$row ni $rows} { lappend rows $row; set units($row) $unit }
    if {$corner ni $corners} { lappend corners $corner }
    lappend figures($row,$corner) $value
}
close $channel
if {[llength $rows] == 0} {
    puts stderr "crossings: no figures in $path"
    exit 1
}

# Print one line a row
puts "| row | unit | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach row $rows {
    set cells {}
    foreach corner $corners {
        if {[info exists figures($row,$corner)]} {
            lappend cells [join $figures($row,$corner) ", "]
        } else {
            lappend cells "not run"
        }
    }
    puts "| $row | $units($row) | [join $cells { | }] |"
}
