#!/usr/bin/env tclsh
# Channel area estimate from device areas

# MIM arrays pack densely, and every other device takes the drawn OTA's ratio of cell to device area
set mim_factor 1.3
set blocks {bias chbias tia mixer clkgen bq_ota bq}

# read every subcircuit with its devices and instances
proc read_netlists {paths} {
    set cells {}
    foreach path $paths {
        if {![file exists $path]} { error "netlist $path is missing" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub -all {\n\+} $text { } text
        set cell ""
        foreach line [split $text \n] {
            set line [string trim [lindex [split [lindex [split $line ";"] 0] "$"] 0]]
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set cell [lindex $words 1]
                    dict set cells $cell {}
                }
                .ends { set cell "" }
                x* {
                    if {$cell eq ""} continue
                    set parameters {}
                    set nodes {}
                    foreach word [lrange $words 1 end] {
                        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                            dict set parameters $key $value
                        } else {
                            lappend nodes $word
                        }
                    }
                    dict lappend cells $cell [list [lindex $nodes end] $parameters]
                }
            }
        }
    }
    return $cells
}

proc number {text} {
    if {![string is double -strict $text]} { error "not a plain number: $text" }
    return $text
}

# sum the device areas of a cell and its instances, in um2: MOS, resistor, MIM
proc areas {cells cell} {
    if {![dict exists $cells $cell]} { error "subcircuit $cell is not in the netlists" }
    set mos 0.0
    set resistor 0.0
    set mim 0.0
    foreach device [dict get $cells $cell] {
        lassign $device model parameters
        switch -glob -- $model {
            sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {
                set w [number [dict get $parameters w]]
                set l [number [dict get $parameters l]]
                set junctions 0.0
                foreach key {as ad} {
                    if {[dict exists $parameters $key]} {
                        set junctions [expr {$junctions + [number [dict get $parameters $key]]}]
                    }
                }
                set mos [expr {$mos + $w*$l + $junctions}]
            }
            sky130_fd_pr__res_* {
                set resistor [expr {$resistor + [number [dict get $parameters w]]*[number [dict get $parameters l]]}]
            }
            sky130_fd_pr__cap_mim_* {
                set mim [expr {$mim + [number [dict get $parameters w]]*[number [dict get $parameters l]]}]
            }
            sky130_fd_pr__* { error "no area rule for $model in $cell" }
            default {
                lassign [areas $cells $model] m r c
                set mos [expr {$mos + $m}]
                set resistor [expr {$resistor + $r}]
                set mim [expr {$mim + $c}]
            }
        }
    }
    return [list $mos $resistor $mim]
}

# take the drawn area from a signoff report of bq_ota, or as a number
proc drawn_area {source} {
    if {[string is double -strict $source]} { return $source }
    if {![file exists $source]} { error "report $source is missing" }
    package require json
    set channel [open $source]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report figures bq_ota.area_um2]} { error "report $source has no bq_ota.area_um2" }
    return [number [dict get $report figures bq_ota.area_um2]]
}

if {[llength $argv] < 2} {
    puts "usage: tclsh doc/area.tcl REPORT_OR_AREA_UM2 NETLIST..."
    exit 1
}
if {[catch {
    set drawn [drawn_area [lindex $argv 0]]
    set cells [read_netlists [lrange $argv 1 end]]

    # take the factor for devices from the drawn OTA
    lassign [areas $cells bq_ota] mos resistor mim
    set factor [expr {($drawn - $mim_factor*$mim)/($mos + $resistor)}]
    if {$factor < 1.0} { error "the drawn area is below the OTA's own device area" }
    puts "area: bq_ota devices [format %.0f [expr {$mos + $resistor}]] um2 and MIM [format %.0f $mim] um2,\
drawn [format %.0f $drawn] um2, device factor [format %.2f $factor]"

    # estimate the blocks, the biquad without its two drawn OTAs
    puts "| block | MOS and resistor area (um2) | MIM area (um2) | estimate (um2) |"
    puts "|---|---|---|---|"
    set total 0.0
    foreach block $blocks {
        lassign [areas $cells $block] mos resistor mim
        if {$block eq "bq"} {
            lassign [areas $cells bq_ota] ota_mos ota_resistor ota_mim
            set mos [expr {$mos - 2*$ota_mos}]
            set resistor [expr {$resistor - 2*$ota_resistor}]
            set mim [expr {$mim - 2*$ota_mim}]
            set label "bq without its OTAs"
        } else {
            set label $block
        }
        if {$block eq "bq_ota"} {
            set estimate [expr {2*$drawn}]
            set label "bq_ota, two drawn"
        } else {
            set estimate [expr {$factor*($mos + $resistor) + $mim_factor*$mim}]
        }
        set total [expr {$total + $estimate}]
        puts [format "| %s | %.0f | %.0f | %.0f |" $label [expr {$mos + $resistor}] $mim $estimate]
    }
    puts "area_total_um2 = [format %.0f $total]"
} message]} {
    puts "area error: $message"
    exit 1
}
