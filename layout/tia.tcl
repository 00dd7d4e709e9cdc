# TIA layout

set out_dir build/gds

proc msg {text} { global top; puts "$top: $text"; flush stdout }
proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc vbar {layer x y0 y1 {half 0.115}} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x-$half}] $y0 [expr {$x+$half}] $y1
}

proc hbar {layer y x0 x1 {half 0.19}} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer $x0 [expr {$y-$half}] $x1 [expr {$y+$half}]
}

# Start a cell with empty track, trunk and piece tables
proc start_cell {name trunk_table} {
    global top tracks pieces landings trunk cell_count
    set top $name
    set cell_count 0
    set tracks [dict create]
    set pieces {}
    array unset landings
    array unset trunk
    foreach {key net x} $trunk_table { set trunk($key) [list $net $x] }
    load $name
    msg "start"
}

proc land {name y} {
    global trunk landings
    lassign $trunk($name) net x
    via2 $x $y
    lappend landings($name) $y
}

# Tracks and gate buses on metal2: each is a net at one y, with the trunks it reaches
proc track {key net y trunks} {
    global tracks
    dict set tracks $key [dict create net $net y $y trunks $trunks xs {}]
}

proc touch {key x} {
    global tracks
    dict with tracks $key { lappend xs $x }
    return [dict get $tracks $key y]
}

proc draw_tracks {} {
    global tracks trunk pieces
    dict for {key t} $tracks {
        dict with t {
            set all $xs
            foreach name $trunks { lappend all [lindex $trunk($name) 1] }
            if {![llength $xs]} { error "track $key has no via" }
            set x0 [expr {[tcl::mathfunc::min {*}$all] - 0.19}]
            set x1 [expr {[tcl::mathfunc::max {*}$all] + 0.19}]
            rect m2 $x0 [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
            lappend pieces [list $net $x0 $x1 $y]
            foreach name $trunks { land $name $y }
        }
    }
}

# Fail on two metal2 pieces of different nets that touch
proc check_pieces {} {
    global pieces
    set n [llength $pieces]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $pieces $i] na a0 a1 ya
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $pieces $j] nb b0 b1 yb
            if {$na ne $nb && abs($ya - $yb) < 0.5 && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
                error "metal2 $na at $ya meets $nb at $yb"
            }
        }
    }
}

# Run each trunk over its landings and over those of its mirror image
proc draw_trunks {} {
    global trunk landings
    foreach name [lsort [array names landings]] {
        set x [lindex $trunk($name) 1]
        set ys $landings($name)
        foreach other [array names landings] {
            if {$other ne $name && abs([lindex $trunk($other) 1] + $x) < 0.01} {
                lappend ys {*}$landings($other)
            }
        }
        vbar m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}] 0.19
    }
}

# Draw one device cell with the kit's generator and place its centre at x, y
proc device {dev params x y {flip ""}} {
    global cell_count top
    incr cell_count
    set name ${top}_d$cell_count
    load $name
    sky130::sky130_fd_pr__${dev}_draw [dict merge [sky130::sky130_fd_pr__${dev}_defaults] $params]
    load $top
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $name {*}$flip child 0 0
}

# Find the track of a net in the first of the given lines that has one
proc find_track {lines net} {
    global tracks
    foreach line $lines {
        foreach key [list $line/$net $line/$net/t] {
            if {[dict exists $tracks $key]} { return $key }
        }
    }
    error "no track for $net in $lines"
}

# One diffusion: gates per finger (net, net/b for a bottom contact, - for a dummy tied to its
# outer column), nets per column (=net for a column wired by hand); vdd and vss columns drop to
# the tap strip at ydrop
proc segment {lines x y dev w l gates cols {ydrop ""}} {
    set nf [llength $gates]
    if {[llength $cols] != $nf + 1} { error "$lines: [llength $cols] columns for $nf fingers" }
    set pitch [expr {$l + 0.29}]
    set pad [expr {$w / 2.0 + ([string match p* $dev] ? 0.32 : 0.275)}]
    set topc 0; set botc 0
    foreach g $gates { if {[string match */b $g]} { set botc 1 } else { set topc 1 } }
    device $dev [list w $w l $l nf $nf guard 0 topc $topc botc $botc] $x $y

    # Wire columns to their tracks, or drop them to the tap strip
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x0 + $j * $pitch}]
        set net [lindex $cols $j]
        if {$net in {vdd vss} && !$botc && $ydrop ne ""} {
            vbar m1 $cx [expr {$y - $w / 2.0 + 0.2}] $ydrop
            continue
        }
        if {[string index $net 0] eq "="} { continue }
        set key [find_track $lines $net]
        set yt [touch $key $cx]
        if {abs($yt - $y) > $w / 2.0 - 0.25 + 1e-6} { error "$key at $yt is off the column at $y" }
        via1 $cx $yt
    }

    # Wire gates to their buses and dummies to their outer column
    for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$x0 + ($k + 0.5) * $pitch}]
        set g [lindex $gates $k]
        if {[string index $g 0] eq "-"} {
            set outer [expr {$k == 0 ? $x0 - 0.115 : $x0 + $nf * $pitch + 0.115}]
            set sign [expr {$g eq "-/b" ? -1 : 1}]
            rect m1 [expr {min($outer, $fx)}] [expr {$y + $sign * ($w / 2.0 - 0.3)}] \
                [expr {max($outer, $fx)}] [expr {$y + $sign * ($pad + 0.115)}]
            continue
        }
        if {[string match */b $g]} {
            set yb [expr {$y - $pad}]
            set key [find_track $lines [string range $g 0 end-2]/b]
        } else {
            set yb [expr {$y + $pad}]
            set key [find_track $lines $g/t]
        }
        if {abs([touch $key $fx] - $yb) > 0.01} { error "$key is not at the gate contacts of $lines" }
        via1 $fx $yb
    }
}

# Tap strip with its metal1 rail, landing on the given trunks
proc tap {kind x0 x1 y trunks} {
    global trunk
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect $cont [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect li [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect mcon [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect m1 [expr {$x0+0.1}] [expr {$y-0.16}] [expr {$x1-0.1}] [expr {$y+0.16}]
    foreach name $trunks {
        via1 [lindex $trunk($name) 1] $y
        land $name $y
    }
}

# Vertical tap strip; its contacts stop short of the ends, where horizontal strips may join it
proc tap_column {kind x y0 y1} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.7}] [expr {$x + 0.085}] [expr {$y1 - 0.7}]
    rect li [expr {$x - 0.085}] [expr {$y0 + 0.6}] [expr {$x + 0.085}] [expr {$y1 - 0.6}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.7}] [expr {$x + 0.085}] [expr {$y1 - 0.7}]
    rect m1 [expr {$x - 0.16}] [expr {$y0 + 0.1}] [expr {$x + 0.16}] [expr {$y1 - 0.1}]
}

# Resistor unit of Rf and the sense resistors, 12.5 kohm of 0.69 um high-po, at the generator's pitch
set unit_l 25.385
set unit_pitch 1.17
proc unit_x {x0 k} { global unit_pitch; return [expr {$x0 + $k * $unit_pitch}] }

# Join two pads of one net on metal2 at level y, each pad lifted or dropped to it on metal1
proc strap {net xa xb ypad y} {
    global pieces
    foreach x [list $xa $xb] {
        if {abs($y - $ypad) > 0.5} { vbar m1 $x $ypad $y 0.15 }
        via1 $x $y
    }
    hbar m2 $y [expr {min($xa, $xb) - 0.13}] [expr {max($xa, $xb) + 0.13}]
    lappend pieces [list $net [expr {min($xa, $xb) - 0.13}] [expr {max($xa, $xb) + 0.13}] $y]
}

# Label a port or probe on metal at x, y
proc port {net layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c $layer
}

# Write the cell's GDS and print its size
proc finish {} {
    global top out_dir
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set width [expr {($bx1 - $bx0) * 0.005}]
    set height [expr {($by1 - $by0) * 0.005}]
    msg [format "cell %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    file mkdir $out_dir
    gds write $out_dir/$top.gds
    msg "wrote $out_dir/$top.gds"
}

#================================================================ feedback network
start_cell tia_feedback {}

# Rf units in one array: a dummy at each end, p and n units alternating
# The order mirrors onto itself with p and n exchanged, so pd and pdd see the same neighbours.
set rf_order {d p n p n p n p n d}
set n_units [llength $rf_order]
set rx0 [expr {-($n_units - 1) * $unit_pitch / 2.0}]
set pad_top [expr {$unit_l / 2.0 + 1.0}]
device res_high_po_0p69 [list l $unit_l nx $n_units guard 0] 0 0

# Series chains: pairs of positions joined at the top (t) or bottom (b) pad, at a metal2 level
set rf_straps {
    p 1 3 b 13.1    p 3 5 t 13.1    p 5 7 b 13.1
    n 8 6 b 14.3    n 6 4 t 14.3    n 4 2 b 14.3
}
foreach {side ka kb end level} $rf_straps {
    set y [expr {$end eq "t" ? $level : -$level}]
    strap rf$side [unit_x $rx0 $ka] [unit_x $rx0 $kb] [expr {$end eq "t" ? $pad_top : -$pad_top}] $y
}

# Chain ends lifted above the array: net, position, level
set rf_ends {outp 1 15.6   outn 8 15.6   pd 7 16.2   pdd 2 16.8}
foreach {net k y} $rf_ends {
    set x [unit_x $rx0 $k]
    vbar m1 $x $pad_top $y 0.15
    via1 $x $y
    set end_x($net) $x
}

# Dummy units tied to tap columns beside the array
set tap_x [expr {-$rx0 + 1.55}]
foreach side {-1 1} {
    set xt [expr {$side * $tap_x}]
    set xd [expr {$side * -$rx0}]
    tap_column p $xt -15.2 15.2
    foreach y [list $pad_top [expr {-$pad_top}]] {
        rect m1 [expr {min($xd, $xt) - 0.2}] [expr {$y - 0.5}] [expr {max($xd, $xt) + 0.2}] [expr {$y + 0.5}]
    }
    via1 $xt 0
}
hbar m2 0 [expr {-$tap_x - 0.13}] [expr {$tap_x + 0.13}]

# Cf units mirrored on each side, bottom plate (outp, outn) toward the array
msg "capacitors"
load tia_feedback_cf
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 18.0 l 18.0}]
load tia_feedback
set cf_x [expr {$tap_x + 0.8 + 9.93}]
foreach side {-1 1} out {outp outn} in {pd pdd} {
    set xc [expr {$side * $cf_x}]
    box values [ongrid $xc]um 0um [ongrid $xc]um 0um
    getcell tia_feedback_cf {*}[expr {$side > 0 ? "h" : ""}] child 0 0

    # Bottom plate up to the output level on metal3
    set xb [expr {$xc - $side * 9.67}]
    via2 $xb 15.6
    vbar m3 $xb 9.0 15.6 0.19
    hbar m2 15.6 $xb $end_x($out)

    # Top plate up to the input level on metal4
    set xt [expr {$xc - $side * 0.73}]
    set yi [expr {$in eq "pd" ? 16.2 : 16.8}]
    vbar m4 $xt 8.0 $yi 0.15
    via3 $xt $yi
    via2 $xt $yi
    hbar m2 $yi $xt $end_x($in)
    port $in metal2 [expr {$xt - $side * 1.0}] $yi
    port $out metal2 [expr {$xb - $side * 1.0}] 15.6
}
port vss metal2 1.0 0
finish

#================================================================ core
start_cell tia_core {
    vss vss 0.0
    outp outp -0.8      outn outn 0.8
    foldp foldp -1.6    foldn foldn 1.6
    sinkp sinkp -2.4    sinkn sinkn 2.4
    inp inp -3.2        inn inn 3.2
    tail tail -4.0      cmtail cmtail 4.0
    vbp vbp -4.8        vbpc vbpc 4.8
    ib ib -5.6          vbn vbn 5.6
    cmctl cmctl -6.4    cmdrain cmdrain 6.4
    cmx cmx -7.2        vbpx vbpx 7.2
    vbpcx vbpcx -8.0    vbpy vbpy 8.0
    cmout cmout -8.8    cmin cmin 8.8
    vocm vocm -9.6      vdd vdd 9.6
}

# Columns of a row of two-finger drains between source columns, with a tied dummy at each end
proc drain_columns {source drains} {
    set cols [list $source $source]
    foreach d $drains { lappend cols $d $source }
    lappend cols $source
    return $cols
}

# Gates of such a row: a dummy, two fingers a drain, a dummy
proc drain_gates {gate drains} {
    return [list - {*}[lrepeat [expr {2 * [llength $drains]}] $gate] -]
}

#---------------------------------------------------------------- folding sources
msg "folding sources"
set y1 0.0
set fold_drains {foldp foldn foldn foldp foldp foldn foldn foldp foldp foldn foldn foldp foldp foldn foldn foldp}
foreach {key net dy reach} {
    p1/foldp foldp 1.04 foldp    p1/foldn foldn -1.04 foldn    p1/vbpx vbpx 3.12 vbpx
    p1/vbp/t vbp 10.32 vbp
} { track $key $net [expr {$y1 + $dy}] $reach }
set ytap1 [expr {$y1 - 10.75}]
segment p1 0 $y1 pfet_01v8_lvt 20 1 [drain_gates vbp $fold_drains] [drain_columns vdd $fold_drains] $ytap1
segment p1 -25.4 $y1 pfet_01v8_lvt 20 1 [drain_gates vbp {vbpx}] [drain_columns vdd {vbpx}] $ytap1

#---------------------------------------------------------------- PMOS cascodes
msg "cascodes"
set y2 -19.3
foreach {key net dy reach} {
    p2/foldp foldp 1.04 foldp    p2/outp outp -1.04 outp
    p2/foldn foldn 1.04 foldn    p2/outn outn -1.04 outn
    p2/cmx cmx 2.08 cmx          p2/cmctl cmctl -2.08 cmctl
    p2/vbpx vbpx 3.12 vbpx       p2/vbp vbp -3.12 vbp
    p2/vbpcx vbpcx 4.16 vbpcx    p2/vbpc vbpc -4.16 vbpc
    p2/vbpc/t vbpc 7.82 vbpc
} { track $key $net [expr {$y2 + $dy}] $reach }
set ytap2 [expr {$y2 - 8.25}]
set casc_p [list foldp foldp {*}[lrepeat 8 outp foldp] foldp]
set casc_gates [list - {*}[lrepeat 16 vbpc] -]
segment p2 -8.5 $y2 pfet_01v8_lvt 15 0.5 $casc_gates $casc_p
segment p2 8.5 $y2 pfet_01v8_lvt 15 0.5 $casc_gates [string map {foldp foldn outp outn} $casc_p]
segment p2 -19.3 $y2 pfet_01v8_lvt 15 0.5 {- vbpc vbpc vbpc vbpc -} {vbpx vbpx vbp vbpx vbp vbpx vbpx}
segment p2 -25.35 $y2 pfet_01v8_lvt 15 0.5 {- vbpc vbpc vbpc vbpc -} {vbpcx vbpcx vbpc vbpcx vbpc vbpcx vbpcx}
segment p2 22.45 $y2 pfet_01v8_lvt 15 0.5 [list - {*}[lrepeat 12 vbpc] -] \
    [list cmx cmx {*}[lrepeat 6 cmctl cmx] cmx]

#---------------------------------------------------------------- controlled sources, common-mode loads, references
msg "controlled sources"
set y3 -36.17
foreach {key net dy reach} {
    p3/foldp foldp 1.04 foldp    p3/foldn foldn 1.04 foldn
    p3/cmctl/t cmctl 7.82 cmctl
    p3/vbpcx vbpcx 0 vbpcx       p3/vbn vbn -1.04 vbn
    p3/cmdrain cmdrain 1.56 cmdrain    p3/cmx cmx -1.56 cmx    p3/vdd vdd 2.6 vdd
    p3/cmdrain/t cmdrain 4.07 cmdrain  p3/cmctl/b cmctl -4.07 cmctl
} { track $key $net [expr {$y3 + $dy}] $reach }
set ytap3 [expr {$y3 - 8.25}]
set ctl_cols {vdd vdd foldp vdd foldp vdd foldp vdd vdd}
set ctl_gates [list - {*}[lrepeat 6 cmctl] -]
segment p3 -5.0 $y3 pfet_01v8_lvt 15 0.5 $ctl_gates $ctl_cols $ytap3
segment p3 5.0 $y3 pfet_01v8_lvt 15 0.5 $ctl_gates [string map {foldp foldn} $ctl_cols] $ytap3

# Common-mode loads as ABBAAB, with their sources on a vdd track because both gate buses are used
set load_drains {cmdrain cmx cmx cmdrain cmdrain cmx}
set load_gates [list -]
foreach d $load_drains { lappend load_gates {*}[lrepeat 2 [expr {$d eq "cmdrain" ? "cmdrain" : "cmctl/b"}]] }
lappend load_gates -
segment p3 16.0 $y3 pfet_01v8_lvt 7.5 0.5 $load_gates [drain_columns vdd $load_drains]

# Cascode-bias references, each with a tied dummy
# Their gate buses sit at their own heights, so track keys name them apart.
track p3a/vbpc/t vbpc [expr {$y3 + 4.82}] vbpc
track p3b/vbpc/t vbpc [expr {$y3 + 2.57}] vbpc
segment {p3a p3} -14.0 $y3 pfet_01v8_lvt 9 1 {- vbpc -} {vdd vdd vbpcx vbpcx} $ytap3
segment {p3b p3} -19.0 $y3 pfet_01v8_lvt 4.5 1 {- vbpc -} {vdd vdd vbn vbn} $ytap3

# n-well and its taps
foreach y [list $ytap1 $ytap2 $ytap3] { tap n -28.4 28.4 $y {vdd} }
tap n -28.4 28.4 [expr {$y1 + 11.3}] {vdd}
rect nwell -28.8 [expr {$ytap3 - 0.5}] 28.8 [expr {$y1 + 11.7}]

#---------------------------------------------------------------- cascode-gate sources
msg "NMOS references"
set y0 -49.2
foreach {key net dy reach} {
    n0a/vbn/t vbn 2.775 vbn    n0a/vbpy vbpy 1.56 vbpy    n0a/vbp vbp -1.04 vbp
    n0b/vbn/t vbn 0.775 vbn    n0b/vbn vbn 0 vbn
} { track $key $net [expr {$y0 + $dy}] $reach }
set ytap0 [expr {$y0 - 3.25}]
segment n0a -12.0 $y0 nfet_01v8 5 0.5 {- vbn -} {vbpy vbpy vbp vbp}
segment n0b 12.0 $y0 nfet_01v8 1 2 {- vbn} {vss vss vbn} $ytap0

#---------------------------------------------------------------- input pair and NMOS cascodes
# Two rows, ABBA over BAAB, a tied dummy at each end, inp on the top buses and inn on the bottom
msg "input pair"
set ya -58.5
set yb -70.1
set pair_a {foldp foldp tail foldn tail foldp tail foldn tail foldp tail foldn tail foldp foldp}
set pair_gates {- inp inn/b inn/b inp inp inn/b inn/b inp inp inn/b inn/b inp -}
foreach {line y} [list a $ya b $yb] {
    if {$line eq "a"} {
        set cols $pair_a
        set gates $pair_gates
    } else {
        set cols [string map {foldp foldn foldn foldp} $pair_a]
        set gates [lmap g $pair_gates {string map {inn/b inp inp inn/b} $g}]
    }
    track $line/[lindex $cols 0] [lindex $cols 0] [expr {$y + 1.04}] [lindex $cols 0]
    track $line/tail tail $y tail
    track $line/[lindex $cols 3] [lindex $cols 3] [expr {$y - 1.04}] [lindex $cols 3]
    track $line/inp/t inp [expr {$y + 5.275}] inp
    track $line/inn/b inn [expr {$y - 5.275}] inn
    segment $line 0 $y nfet_01v8_lvt 10 0.5 $gates $cols
}

# NMOS cascodes mirrored beside the second row
foreach {key net dy reach} {
    b/sinkp sinkp 1.56 sinkp    b/outp outp -1.56 outp
    b/sinkn sinkn 1.56 sinkn    b/outn outn -1.56 outn
    b/vbn/t vbn 2.775 vbn
} { track $key $net [expr {$yb + $dy}] $reach }
set ncasc {sinkp sinkp outp sinkp outp sinkp sinkp}
segment b -9.7 $yb nfet_01v8 5 0.5 {- vbn vbn vbn vbn -} $ncasc
segment b 9.7 $yb nfet_01v8 5 0.5 {- vbn vbn vbn vbn -} [string map {sinkp sinkn outp outn} $ncasc]
set ytapb [expr {$yb - 6.075}]

#---------------------------------------------------------------- common-mode pair
msg "common-mode pair"
set yc -80.3
foreach {key net dy reach} {
    c/cmdrain cmdrain 1.04 cmdrain    c/cmtail cmtail 0 cmtail    c/cmctl cmctl -1.04 cmctl
    c/cmin/t cmin 3.275 cmin          c/vocm/b vocm -3.275 vocm
} { track $key $net [expr {$yc + $dy}] $reach }
segment c 0 $yc nfet_01v8_lvt 6 2 {- cmin vocm/b vocm/b cmin -} {cmdrain cmdrain cmtail cmctl cmtail cmdrain cmdrain}
set ytapc [expr {$yc - 4.1}]

#---------------------------------------------------------------- tail, sinks and bias units
# Every unit is a 10/1 finger. The sinks and the common-mode tail are mirrored about the axis with
# p and n exchanged from one row to the next, so their centroids meet on the axis, and the tail
# fills the rest.
msg "sinks"
set unit_rows {
    n2 -90.5  {sinkp tail sinkn tail cmtail ib cmtail tail sinkp tail sinkn}
              {tail 0 sinkp 1.04 sinkn -1.04 cmtail 2.08 ib -2.08}
    n3 -102.3 {sinkn tail sinkp tail cmtail tail cmtail tail sinkn tail sinkp}
              {tail 0 sinkn 1.04 sinkp -1.04 cmtail 2.08}
    n4 -114.15 {tail vbpy tail tail tail vbpc tail}
              {tail 0 vbpy 1.04 vbpc -1.04}
}
set unit_taps {}
foreach {line y drains offsets} $unit_rows {
    foreach {net dy} $offsets { track $line/$net $net [expr {$y + $dy}] $net }
    track $line/ib/t ib [expr {$y + 5.275}] ib
    segment $line 0 $y nfet_01v8 10 1 [drain_gates ib $drains] [drain_columns vss $drains] [expr {$y - 5.75}]
    lappend unit_taps [expr {$y - 5.75}]
}
foreach y [list $ytap0 $ytapb $ytapc {*}$unit_taps] { tap p -16.5 16.5 $y {vss} }

#---------------------------------------------------------------- sense node capacitors
msg "sense capacitors"
load tia_core_cs
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.85 l 4.85}]
load tia_core
set ym -90.5
track m/cmout cmout [expr {$ym + 3.12}] cmout
track m/outp outp [expr {$ym - 4.2}] outp
track m/outn outn [expr {$ym - 4.2}] outn
foreach side {-1 1} out {outp outn} {
    set xc [expr {$side * 22.0}]
    box values [ongrid $xc]um [ongrid $ym]um [ongrid $xc]um [ongrid $ym]um
    getcell tia_core_cs {*}[expr {$side > 0 ? "h" : ""}] child 0 0
    set xb [expr {$xc - $side * 3.095}]
    set yt [touch m/cmout $xb]
    vbar m3 $xb $ym $yt 0.19
    via2 $xb $yt
    set xt [expr {$xc + $side * 0.73}]
    set yt [touch m/$out $xt]
    vbar m4 $xt $ym $yt 0.15
    via3 $xt $yt
    via2 $xt $yt
}

#---------------------------------------------------------------- sense resistors
# Two arrays of 40 units and a dummy at each end, p and n alternating, in the same order in
# both. Each chain starts at the outputs under the first array, runs down straight into the
# second and ends at cmout above the second.
msg "sense resistors"
set ys1 -135.9
set ys2 -169.1
set n_sense 42
set sx0 [expr {-($n_sense - 1) * $unit_pitch / 2.0}]
device res_high_po_0p69 [list l $unit_l nx $n_sense guard 0] 0 $ys1
device res_high_po_0p69 [list l $unit_l nx $n_sense guard 0] 0 $ys2

# Joins: first array from the outputs, then the second from the link
foreach side {p n} first {1 2} level {13.1 14.3} {
    for {set j 1} {$j <= 19} {incr j} {
        set ka [expr {$first + 2 * ($j - 1)}]
        set end [expr {$j % 2 ? 1 : -1}]
        strap sense$side [unit_x $sx0 $ka] [unit_x $sx0 [expr {$ka + 2}]] \
            [expr {$ys1 + $end * $pad_top}] [expr {$ys1 + $end * $level}]
        set kb [expr {$first + 38 - 2 * ($j - 1)}]
        set end [expr {$j % 2 ? -1 : 1}]
        strap sense$side [unit_x $sx0 $kb] [unit_x $sx0 [expr {$kb - 2}]] \
            [expr {$ys2 + $end * $pad_top}] [expr {$ys2 + $end * $level}]
    }
    set xl [unit_x $sx0 [expr {$first + 38}]]
    vbar m1 $xl [expr {$ys1 - $pad_top}] [expr {$ys2 + $pad_top}] 0.15
}

# Chain ends between the arrays
track s/outp outp [expr {$ys1 - 15.6}] outp
track s/outn outn [expr {$ys1 - 16.2}] outn
track s/cmout cmout [expr {$ys1 - 16.8}] cmout
foreach {net k ypad} [list outp 1 [expr {$ys1 - $pad_top}] outn 2 [expr {$ys1 - $pad_top}] \
        cmout 1 [expr {$ys2 + $pad_top}] cmout 2 [expr {$ys2 + $pad_top}]] {
    set x [unit_x $sx0 $k]
    set y [touch s/$net $x]
    vbar m1 $x $ypad $y 0.15
    via1 $x $y
}

# Dummies tied to tap columns, which join the vss trunk across the array middle
set stap_x [expr {-$sx0 + 1.55}]
foreach ys [list $ys1 $ys2] name {s1 s2} {
    track $name/vss vss $ys vss
    foreach side {-1 1} {
        set xt [expr {$side * $stap_x}]
        set xd [expr {$side * -$sx0}]
        tap_column p $xt [expr {$ys - 15.2}] [expr {$ys + 15.2}]
        foreach y [list [expr {$ys + $pad_top}] [expr {$ys - $pad_top}]] {
            rect m1 [expr {min($xd, $xt) - 0.2}] [expr {$y - 0.5}] [expr {max($xd, $xt) + 0.2}] [expr {$y + 0.5}]
        }
        via1 $xt [touch $name/vss $xt]
    }
}

#---------------------------------------------------------------- wiring
msg "tracks and trunks"
draw_tracks
check_pieces
draw_trunks

# Label every trunk, ports and inner nets alike
foreach name [lsort [array names landings]] {
    set ys $landings($name)
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    port [lindex $trunk($name) 0] metal3 [lindex $trunk($name) 1] $y
}
finish
