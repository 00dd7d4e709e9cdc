# Conversion gain plot data

proc fail {message} {
    puts stderr "conv_gain_data: $message"
    exit 1
}

# split one CSV line, with quoted fields that may hold commas
proc fields {line} {
    set result {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $index+1] eq "\""} {
                    append field $char
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend result $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { return {} }
    lappend result $field
    return $result
}

if {[llength $argv] != 2} {
    fail "usage: tclsh conv_gain_data.tcl VALUES_CSV OUTPUT_DAT"
}
lassign $argv input output

# read the header
if {[catch {open $input} channel]} {
    fail "can't read $input"
}
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    fail "unexpected header in $input: $header"
}

# collect both gain rows by corner, in the order of the file
set rows {conv_gain_fast conv_gain_slow}
set corners {}
while {[gets $channel line] >= 0} {
    if {$line eq ""} continue
    set fields [fields $line]
    if {[llength $fields] != 5} {
        fail "can't parse line: $line"
    }
    lassign $fields row where value unit
    if {$row ni $rows} continue
    if {[llength $where] != 1} {
        fail "$row has a swept point, not a corner: $where"
    }
    if {![string is double -strict $value] || $unit ne "dBOhm"} {
        fail "$row at $where is not a gain in dBOhm: $value $unit"
    }
    if {$where ni $corners} { lappend corners $where }
    lappend gains($row,$where) $value
}
close $channel

# check two values a corner in both rows, 0.5 uA first
if {[llength $corners] == 0} {
    fail "no conv_gain_fast or conv_gain_slow rows in $input"
}
foreach corner $corners {
    foreach row $rows {
        if {![info exists gains($row,$corner)]} {
            fail "$row has no value at $corner"
        }
        if {[llength $gains($row,$corner)] != 2} {
            fail "$row has [llength $gains($row,$corner)] values at $corner, not the 0.5 and 5 uA pair"
        }
    }
}

# write one line a corner
set channel [open $output w]
puts $channel "# conversion gain in dBOhm from $input"
puts $channel "# index corner fast_0.5uA fast_5uA slow_0.5uA slow_5uA"
set index 0
foreach corner $corners {
    puts $channel [join [list $index $corner {*}$gains(conv_gain_fast,$corner) {*}$gains(conv_gain_slow,$corner)]]
    incr index
}
close $channel
puts "conv_gain_data: [llength $corners] corners written to $output"
