#!/usr/bin/env tclsh
# Area estimate checks

source [file join [file dirname [info script]] .. measure harness.tcl]

proc estimate {args} {
    global root
    catch {exec tclsh [file join $root doc area.tcl] {*}$args 2>@1} log
    return $log
}

# known device areas: factor 10 from the drawn OTA, 1.3 on MIM
puts "area_test: known netlist"
set log [estimate 230 [file join $root tests cases area_known.spice]]
check area_known [regexp {area_total_um2 = 1390\M} $log] $log
check factor_known [regexp {device factor 10\.00} $log] $log

# a larger drawn OTA raises every device estimate
puts "area_test: larger drawn OTA"
set log [estimate 330 [file join $root tests cases area_known.spice]]
check area_larger [regexp {area_total_um2 = 1870\M} $log] $log

# the drawn area read from a signoff report
puts "area_test: drawn area from a report"
set log [estimate [file join $root tests cases area_report.json] [file join $root tests cases area_known.spice]]
check report_known [regexp {area_total_um2 = 1390\M} $log] $log
check report_without_area [regexp {area error: report .* has no bq_ota.area_um2} \
    [estimate [file join $root tests cases area_report_empty.json] [file join $root tests cases area_known.spice]]] ""

# an unknown device, a missing netlist and a drawn area below the devices fail
puts "area_test: bad inputs"
check unknown_fails [regexp {area error: no area rule} [estimate 230 [file join $root tests cases area_unknown.spice]]] ""
check missing_fails [regexp {area error: netlist .* is missing} [estimate 230 [file join $root tests cases no_such.spice]]] ""
check small_fails [regexp {area error: the drawn area} [estimate 100 [file join $root tests cases area_known.spice]]] ""

exit [summary area_test]
