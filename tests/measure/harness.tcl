# Measurement test harness

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build tests measure]
file mkdir $work
set passed 0
set failed 0

# build a deck around a known waveform, with the measurement inlined as signoff does
proc deck {name circuits measure params analysis} {
    global work root
    set text "* measurement case $name\n"
    foreach circuit $circuits {
        append text [slurp [file join $root $circuit]] "\n"
    }
    append text "\n.param $params\n"
    if {$measure ne ""} {
        append text ".control\nset num_threads=1\n$analysis\n"
        append text [slurp [file join $root $measure]]
        append text ".endc\n"
    }
    append text ".end\n"
    set path [file join $work $name.sp]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# run a deck and collect its figures, the number of error lines and the log
proc run {path} {
    catch {exec ngspice -b $path 2>@1} log
    set figures {}
    set errors 0
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict lappend figures $name $value
        }
        if {[regexp -nocase {error} $line]} { incr errors }
    }
    return [list $figures $errors $log]
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return {}
}

proc near {values expected tolerance} {
    if {[llength $values] == 0} { return 0 }
    foreach value $values {
        if {![string is double -strict $value] || abs($value - $expected) > $tolerance} { return 0 }
    }
    return 1
}

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc summary {label} {
    global passed failed
    puts "$label: $passed passed, $failed failed"
    return [expr {$failed > 0}]
}
