#!/usr/bin/env tclsh
# Ambient-light limit from an ambient sweep

proc usage {} {
    puts "usage: ambient_limit.tcl VALUES_CSV fast|slow"
    exit 2
}

proc fail {message} {
    puts "ambient_limit error: $message"
    exit 1
}

# convert a SPICE number such as 12u or 0.0 to a plain one
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        return {}
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa*[dict get $scales [string tolower $suffix]]}]
}

# return the DC current where a value crosses its bound between two sweep points
proc crossing {low_dc low_value high_dc high_value bound} {
    return [expr {$low_dc + ($high_dc - $low_dc)*($bound - $low_value)/($high_value - $low_value)}]
}

if {$argc != 2} usage
lassign $argv path range
if {$range ni {fast slow}} usage
set speed [expr {$range eq "fast" ? 1 : 0}]
set rows [dict create ambient_gain_$range gain ambient_ripple_$range ripple ambient_margin margin]

# read the values of this range
puts "ambient_limit: reading $path"
if {[catch {open $path} channel]} { fail "can't read $path" }
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path has no values header" }
set points [dict create]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ,]
    if {[llength $fields] != 5} { fail "line $number is garbled: $line" }
    lassign $fields row where value
    if {![dict exists $rows $row]} continue
    set kind [dict get $rows $row]
    if {![regexp {^(\w+) (.*)$} $where -> corner settings]} { fail "line $number has no corner: $line" }
    set dc {}
    foreach setting [split $settings] {
        if {![regexp {^(\w+)=(\S+)$} $setting -> name text]} { fail "line $number is garbled: $line" }
        set setting_value [spice_number $text]
        if {$setting_value eq ""} { fail "line $number has a garbled $name: $line" }
        if {$name eq "idc"} { set dc $setting_value }
        if {$name eq "speed" && $setting_value != $speed} { fail "line $number is not of the $range range: $line" }
    }
    if {$dc eq ""} { fail "line $number has no ambient DC current: $line" }
    if {![string is double -strict $value]} { fail "line $number has no number: $line" }
    set key [list $corner $dc]
    if {[dict exists $points $key $kind]} { fail "line $number repeats the $kind at $corner, $dc A" }
    dict set points $key $kind $value
}
if {[dict size $points] == 0} { fail "$path holds no ambient values of the $range range" }

# name a row that is missing as a whole
# signoff leaves a row out of values.csv when any one of its runs printed no value.
foreach {row kind} $rows {
    set found 0
    dict for {key values} $points {
        if {[dict exists $values $kind]} { set found 1 }
    }
    if {!$found} { fail "$path holds no $row values, which signoff leaves out when a run of the row printed none" }
}

# sort the points of each corner by DC current, each with all three values
set corners [dict create]
foreach key [dict keys $points] {
    lassign $key corner dc
    foreach kind {gain ripple margin} {
        if {![dict exists $points $key $kind]} {
            fail "the $kind is missing at $corner, [format %g [expr {$dc*1e6}]] uA"
        }
    }
    dict lappend corners $corner $dc
}

# ask for the same sweep at every corner
set sweep {}
foreach corner [lsort [dict keys $corners]] {
    set currents [lsort -real [dict get $corners $corner]]
    if {$sweep eq ""} { set sweep $currents }
    if {$currents ne $sweep} { fail "the sweep at $corner is not that of the other corners" }
}
if {[lindex $sweep 0] != 0} { fail "the sweep has no point without ambient DC" }

set status 0
foreach corner [lsort [dict keys $corners]] {
    set currents [lsort -real [dict get $corners $corner]]
    set reference [dict get $points [list $corner [lindex $currents 0]] gain]

    # print each point
    puts "ambient_limit: $range range at $corner"
    puts "| ambient DC (uA) | conversion gain (dBOhm) | change (dB) | least margin (mV) | ripple at fc (dB) |"
    puts "|---|---|---|---|---|"
    foreach dc $currents {
        set point [dict get $points [list $corner $dc]]
        set change [expr {[dict get $point gain] - $reference}]
        puts [format "| %g | %.3f | %+.3f | %.1f | %.2f |" [expr {$dc*1e6}] [dict get $point gain] \
            $change [dict get $point margin] [dict get $point ripple]]
    }

    # find the first point past a bound and interpolate from the one before it
    set limit {}
    set previous {}
    foreach dc $currents {
        set point [dict get $points [list $corner $dc]]
        set change [expr {abs([dict get $point gain] - $reference)}]
        set margin [dict get $point margin]
        if {$change >= 1 || $margin <= 0} {
            if {$previous eq ""} { fail "the point without ambient DC at $corner has no margin left" }
            lassign $previous low_dc low_change low_margin
            set candidates {}
            if {$change >= 1} {
                lappend candidates [crossing $low_dc $low_change $dc $change 1.0] "the gain moves by 1 dB"
            }
            if {$margin <= 0} {
                lappend candidates [crossing $low_dc $low_margin $dc $margin 0.0] "a saturation margin reaches zero"
            }
            set limit [lindex $candidates 0]
            set cause [lindex $candidates 1]
            if {[llength $candidates] == 4 && [lindex $candidates 2] < $limit} {
                lassign [lrange $candidates 2 3] limit cause
            }
            break
        }
        set previous [list $dc $change $margin]
    }
    if {$limit eq ""} {
        puts "ambient_limit error: at $corner the sweep ends at [format %g [expr {[lindex $currents end]*1e6}]] uA before the gain moves by 1 dB or a margin reaches zero"
        set status 1
        continue
    }
    puts [format "ambient_limit: %s range at %s: %.2f uA, where %s" $range $corner [expr {$limit*1e6}] $cause]
}
exit $status
