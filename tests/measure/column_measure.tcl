#!/usr/bin/env tclsh
# Column measurement checks

source [file join [file dirname [info script]] harness.tcl]

# run the known column, less any deck line that begins with one of the given names
proc column {name params stop {drop {}}} {
    set path [deck column_$name tests/cases/column_known.cir benches/column_measure.inc $params "tran 10n $stop 0 10n"]
    if {[llength $drop] > 0} {
        set kept {}
        foreach line [split [slurp $path] \n] {
            regexp {^\S*} $line word
            if {[lsearch -exact $drop $word] < 0} { lappend kept $line }
        }
        set out [open $path w]
        puts $out [join $kept \n]
        close $out
    }
    run $path
}

proc absent {figures names} {
    foreach name $names {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

# Each victim's drift ramp adds its drift ratio times half the aggressor's change (0.19905 V) to
# its tone response, because t2 - t1 is half of t4 - t2.
proc victim_gain {drift} {
    expr {20*log10(63095.73 + $drift*39810.72*5e-6*0.5/0.5e-6)}
}

# known answer
puts "column_measure: known waveform"
lassign [column known {agg=5e-6} 170u] figures errors
check gain1_known [near [figure $figures gain1_db] [victim_gain 1e-4] 0.002] $figures
check gain3_known [near [figure $figures gain3_db] [victim_gain -1.5849e-4] 0.002] $figures
check gain4_known [near [figure $figures gain4_db] [victim_gain 0] 0.002] $figures
check gain2_known [near [figure $figures gain2_db] 92.0 0.002] $figures
check gain_rows [expr {[lsort -real [figure $figures conv_gain_db]] eq [lsort -real [concat \
    [figure $figures gain1_db] [figure $figures gain2_db] [figure $figures gain3_db] [figure $figures gain4_db]]]}] $figures
check xtalk1_known [near [figure $figures xtalk1_db] -66.0 0.01] $figures
check xtalk3_known [near [figure $figures xtalk3_db] -72.0 0.01] $figures
check xtalk4_known [near [figure $figures xtalk4_db] -80.0 0.01] $figures
check xtalk1_sign [near [figure $figures xtalk1_ppm] -501.19 0.3] $figures
check xtalk3_sign [near [figure $figures xtalk3_ppm] 251.19 0.3] $figures
check worst_on_1 [near [figure $figures xtalk_worst_db] -66.0 0.01] $figures
check drift1_known [near [figure $figures drift1_db] -80.0 0.01] $figures
check drift3_known [near [figure $figures drift3_db] -76.0 0.01] $figures
check idd_known [near [figure $figures idd_ma] 1.2 0.001] $figures
check excursion2_known [near [figure $figures excursion2_mv] 199.05 0.05] $figures
check no_errors [expr {$errors == 0}] $figures

# the worst cross-talk on the other outer victim
puts "column_measure: worst cross-talk on victim 4"
lassign [column worst4 {x1=1e-4 x4=-5.0119e-4} 170u] figures errors
check worst_on_4 [near [figure $figures xtalk_worst_db] -66.0 0.01] $figures
check xtalk4_sign [near [figure $figures xtalk4_ppm] -501.19 0.3] $figures
check xtalk1_low [near [figure $figures xtalk1_db] -80.0 0.01] $figures

# a victim drifting 60 dB below the aggressor's change gives no cross-talk
puts "column_measure: drifting victim 3"
lassign [column drifting {d3=1e-3} 170u] figures errors log
check drift_reported [near [figure $figures drift3_db] -60.0 0.01] $figures
check drift_withheld [absent $figures {xtalk3_db xtalk3_ppm xtalk_worst_db}] $figures
check drift_others [near [figure $figures xtalk1_db] -66.0 0.01] $figures
check drift_error [regexp {column_measure error: victim 3 drifts} $log] $figures

# a stuck victim gives no figure of its own and no worst
puts "column_measure: stuck victim 4"
lassign [column stuck {stuck4=1} 170u] figures errors log
check stuck_withheld [absent $figures {gain4_db xtalk4_db xtalk4_ppm drift4_db xtalk_worst_db
    excursion4_mv recovery4_us excursion_worst_mv recovery_worst_us}] $figures
check stuck_others [near [figure $figures xtalk3_db] -72.0 0.01] $figures
check stuck_rows [expr {[llength [figure $figures conv_gain_db]] == 3}] $figures
check stuck_error [regexp {column_measure error: victim 4 changes by} $log] $figures

# an inverted aggressor gives no gain and no cross-talk
puts "column_measure: inverted aggressor"
lassign [column inverted {g2=-39810.72} 170u] figures errors log
check inverted_withheld [absent $figures {gain2_db xtalk1_db xtalk3_db xtalk4_db xtalk_worst_db recovery2_us}] $figures
check inverted_error [regexp {column_measure error: the aggressor} $log] $figures

# Expected recovery times of the one-period averages (T = 5 us), from the closed forms of the case:
# an exponential of time constant tau from a plateau h reaches 1 % of the tone response
# D = 31.548 mV at tau ln(100 h k / D), with k = (2 tau / T) sinh(T / (2 tau)), so
# 20.52 us (h = 50 mV, tau = 4 us), 9.61 us (30 mV, 2 us) and 5.03 us (-20 mV, 1 us), and
# the aggressor, 1 % of its own change, at 3 us ln(100 k) = 14.16 us.
# Victim 3 is flat over both windows, so its drift rounds to nothing and reads at the -240 dB floor.
puts "column_measure: overrange, worst on victim 1"
set overrange {agg=10e-6 x1=0 x3=0 x4=0 d1=0 d3=0 d4=0 h3=-0.02 tau3=1u}
lassign [column overrange1 "$overrange h1=0.05 tau1=4u h4=0.03 tau4=2u" 170u] figures errors
check excursion1_known [near [figure $figures excursion1_mv] 50.0 0.01] $figures
check excursion3_known [near [figure $figures excursion3_mv] 20.0 0.01] $figures
check excursion4_known [near [figure $figures excursion4_mv] 30.0 0.01] $figures
check excursion_worst_1 [near [figure $figures excursion_worst_mv] 50.0 0.01] $figures
check recovery1_known [near [figure $figures recovery1_us] 20.52 0.03] $figures
check recovery3_known [near [figure $figures recovery3_us] 5.03 0.03] $figures
check recovery4_known [near [figure $figures recovery4_us] 9.61 0.03] $figures
check recovery2_known [near [figure $figures recovery2_us] 14.16 0.03] $figures
check recovery_worst_1 [near [figure $figures recovery_worst_us] 20.52 0.03] $figures
check drift_floor [near [figure $figures drift3_db] -240.0 0.01] $figures

puts "column_measure: overrange, worst on victim 4"
lassign [column overrange4 "$overrange h1=0.03 tau1=2u h4=0.05 tau4=4u" 170u] figures errors
check excursion_worst_4 [near [figure $figures excursion_worst_mv] 50.0 0.01] $figures
check recovery1_short [near [figure $figures recovery1_us] 9.61 0.03] $figures
check recovery_worst_4 [near [figure $figures recovery_worst_us] 20.52 0.03] $figures

# a victim still away from its level at t4 gives no recovery and no worst
puts "column_measure: victim 1 not recovered"
lassign [column unrecovered "$overrange h1=0.05 tau1=40u" 170u] figures errors log
check unrecovered_withheld [absent $figures {recovery1_us recovery_worst_us}] $figures
check unrecovered_error [regexp {column_measure error: channel 1 is still outside} $log] $figures

# a victim back within 1 % less than a carrier period before t4 gives no recovery
puts "column_measure: victim 1 recovered too late"
lassign [column late "$overrange h1=0.05 tau1=6.7u" 170u] figures errors log
check late_withheld [absent $figures {recovery1_us recovery_worst_us}] $figures
check late_error [regexp {column_measure error: channel 1 stays within} $log] $figures

# a run that stops short prints only its error line
puts "column_measure: short run"
lassign [column short {agg=5e-6} 150u] figures errors log
check short_silent [expr {[dict size $figures] == 0 && $errors == 1}] $log
check short_error [regexp {column_measure error: the run ended} $log] $figures

# missing or garbled inputs give no figure
puts "column_measure: missing timing node"
lassign [column no_t4 {agg=5e-6} 170u Vt4] figures errors log
check no_t4_silent [expr {[dict size $figures] == 0}] $figures
check no_t4_error [regexp {column_measure error: the run saved no node nt4} $log] $figures

puts "column_measure: missing output"
lassign [column no_outn3 {agg=5e-6} 170u Bn3] figures errors log
check no_outn3_silent [expr {[dict size $figures] == 0}] $figures
check no_outn3_error [regexp {column_measure error: the run saved no node outn3} $log] $figures

puts "column_measure: segments out of order"
lassign [column disorder {t3=70u} 170u] figures errors log
check disorder_silent [expr {[dict size $figures] == 0}] $figures
check disorder_error [regexp {column_measure error: the timing nodes} $log] $figures

exit [summary column_measure]
