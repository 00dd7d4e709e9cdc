#!/usr/bin/env tclsh
# TIA loop measurement checks

source [file join [file dirname [info script]] harness.tcl]

# complex arithmetic on {re im} pairs
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cinv {a} {
    lassign $a ar ai
    set m [expr {$ar*$ar + $ai*$ai}]
    list [expr {$ar/$m}] [expr {-$ai/$m}]
}
proc par {args} {
    set y {0 0}
    foreach z $args { set y [cadd $y [cinv $z]] }
    cinv $y
}
proc cap {c w} { cinv [list 0 [expr {$w*$c}]] }

# loop gains of the behavioural core in the bench's network at angular frequency w
proc loop {kind w} {
    array set p {gm 1e-3 fp 300e6 gcm 0.5e-3 fcm 100e6 ro 1e7 rsense 500e3 rf 50e3 cf 0.659e-12 cpd 2e-12 cl 50e-15 ccm 5e-15}
    set pi [expr {acos(-1)}]
    set zf [par [list $p(rf) 0] [cap $p(cf) $w]]
    set zpd [cap $p(cpd) $w]
    set branch [cadd $zf $zpd]
    if {$kind eq "dm"} {
        set zo [par [list $p(ro) 0] [cap $p(cl) $w] [list $p(rsense) 0] $branch]
        set pole [cinv [list 1 [expr {$w/(2*$pi*$p(fp))}]]]
        set t [cmul [cmul [list $p(gm) 0] $pole] [cmul $zo [cmul $zpd [cinv $branch]]]]
    } else {
        # each output also feeds half the sense node's capacitance through its sense resistor
        set zsense [cadd [list $p(rsense) 0] [cap [expr {$p(ccm)/2}] $w]]
        set zo [par [list $p(ro) 0] [cap $p(cl) $w] $branch $zsense]
        set divide [cmul [cap [expr {$p(ccm)/2}] $w] [cinv $zsense]]
        set pole [cinv [list 1 [expr {$w/(2*$pi*$p(fcm))}]]]
        set t [cmul [cmul [list $p(gcm) 0] $pole] [cmul $zo $divide]]
    }
    return $t
}

# phase margin at the unity crossing, found by bisection in log frequency
proc margin {kind} {
    set low 1e3
    set high 1e11
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($low*$high)}]
        lassign [loop $kind [expr {2*acos(-1)*$mid}]] re im
        if {hypot($re, $im) > 1} { set low $mid } else { set high $mid }
    }
    lassign [loop $kind [expr {2*acos(-1)*$low}]] re im
    return [expr {180 + atan2($im, $re)*180/acos(-1)}]
}

proc tia {name params} {
    run [deck $name {tests/cases/tia_known.cir benches/tia_bias.inc benches/tia_loops.inc} {} "vdd=1.8 speed=1 $params" {}]
}

puts "tia_loop_measure: known loops"
lassign [tia known {}] figures errors
set dm [margin dm]
set cm [margin cm]
check dm_known [near [figure $figures dm_pm_deg] $dm 0.3] "$figures (expected $dm)"
check cm_known [near [figure $figures cm_pm_deg] $cm 0.3] "$figures (expected $cm)"

# a loop that never reaches unity gain gives no margin
puts "tia_loop_measure: no crossing"
lassign [tia dead {gm=1n gcm=1n}] figures errors
check dead_dm [expr {![dict exists $figures dm_pm_deg]}] $figures
check dead_cm [expr {![dict exists $figures cm_pm_deg]}] $figures

# a bias cell stuck at zero current, or with no output common mode, gives no margin
puts "tia_loop_measure: bias without current"
lassign [tia nobias {ibias=0}] figures errors
check nobias_dm [expr {![dict exists $figures dm_pm_deg]}] $figures
check nobias_cm [expr {![dict exists $figures cm_pm_deg]}] $figures
puts "tia_loop_measure: bias without common mode"
lassign [tia novocm {vocm_level=0}] figures errors
check novocm_dm [expr {![dict exists $figures dm_pm_deg]}] $figures
check novocm_cm [expr {![dict exists $figures cm_pm_deg]}] $figures

exit [summary tia_loop_measure]
