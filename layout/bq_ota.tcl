# bq_ota layout

set out_gds build/gds/bq_ota.gds

proc msg {text} { puts "bq_ota: $text"; flush stdout }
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

# Trunks on metal3: name, net, x
set trunk_table {
    vss vss 0.0
    ib ib -0.8           vbp vbp 0.8
    loadp loadp -1.6     loadn loadn 1.6
    outp outp -2.4       outn outn 2.4
    inp inp -3.2         inn inn 3.2
    foldp foldp -4.0     foldn foldn 4.0
    cp_top cp_top -4.8   vdd vdd 4.8
    vcp vcp -5.6         ref_mid ref_mid 5.6
    tail tail -6.4
    cmfb cmfb -8.8       cmfb_ref cmfb_ref 8.8
    outp_l outp -30.0    outn_r outn 30.0
    vcn_l vcn -30.8      vcn_r vcn 30.8
    vcp_l vcp -31.6      cmfb_ref_r cmfb_ref 31.6
}
foreach {name net x} $trunk_table { set trunk($name) [list $net $x] }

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

# Draw one device cell with the kit's generator and place its centre at x, y
set cell_count 0
proc device {dev w l nf topc botc x y} {
    global cell_count
    incr cell_count
    set name bq_ota_d$cell_count
    load $name
    set params [dict merge [sky130::sky130_fd_pr__${dev}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
    sky130::sky130_fd_pr__${dev}_draw $params
    load bq_ota
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $name child 0 0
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
    device $dev $w $l $nf $topc $botc $x $y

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
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect $cont [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect li [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect mcon [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect m1 [expr {$x0+0.1}] [expr {$y-0.16}] [expr {$x1-0.1}] [expr {$y+0.16}]
    foreach name $trunks {
        global trunk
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


msg "start"
load bq_ota
set tracks [dict create]
set pieces {}
array unset landings

#---------------------------------------------------------------- CMFB switches and capacitors
msg "switches"
set yp -3.77
set yn -10.255
set channel {
    sap_top san_top -5.3    sbp_top sbn_top -5.82   cmfb cmfb -6.34    cmfb_ref cmfb_ref -6.86
    vcm vcm -7.38           outp outn -7.9          sap_bot san_bot -8.42
    sbp_bot sbn_bot -8.94
}
set channel_trunks {cmfb cmfb cmfb_ref cmfb_ref outp outp outn outn}
foreach {left right y} $channel {
    foreach net [lsort -unique [list $left $right]] {
        set reach [expr {[dict exists $channel_trunks $net] ? [dict get $channel_trunks $net] : ""}]
        track s/$net $net $y $reach
    }
}
foreach {net y} {p2b -2.9 p1b -3.42 p1 -10.585 p2 -11.105} { track s/$net $net $y {} }

# Transmission gates from the outside in: nmos gate, then the left and right nodes
set gates_left {
    p1 sap_top cmfb   p2 sap_top cmfb_ref   p1 sap_bot outp   p2 sap_bot vcm
    p2 sbp_top cmfb   p1 sbp_top cmfb_ref   p2 sbp_bot outp   p1 sbp_bot vcm
}
set side_map {sap_top san_top sap_bot san_bot sbp_top sbn_top sbp_bot sbn_bot outp outn}
set k 0
foreach {ng a b} $gates_left {
    set xl [expr {-15.0 + 2.0 * $k}]
    foreach {x na nb} [list $xl $a $b [expr {-$xl}] [string map $side_map $b] [string map $side_map $a]] {
        device nfet_01v8_lvt 0.42 0.15 1 0 1 $x $yn
        device pfet_01v8_lvt 0.42 0.35 1 1 0 $x $yp
        foreach net [list $na $nb] sign {-1 1} {
            set yt [touch s/$net [expr {$x + $sign * 0.27}]]
            vbar m1 [expr {$x + $sign * 0.32}] [expr {$yp - 0.11}] $yt
            vbar m1 [expr {$x + $sign * 0.22}] [expr {$yn + 0.11}] $yt
            via1 [expr {$x + $sign * 0.32}] $yt
            via1 [expr {$x + $sign * 0.22}] $yt
        }
        set pg ${ng}b
        set ybus [touch s/$pg $x]
        if {$ybus > $yp + 0.36} { vbar m1 $x [expr {$yp + 0.35}] $ybus 0.13 }
        via1 $x $ybus
        set ybus [touch s/$ng $x]
        if {$ybus < $yn - 0.34} { vbar m1 $x [expr {$yn - 0.33}] $ybus 0.13 }
        via1 $x $ybus
    }
    incr k
}
tap n -16.0 16.0 -2.1 {vdd}
tap p -15.2 15.2 -12.0 {vss}
rect nwell -16.4 -4.8 16.4 -1.7

# Shield the input pair from the clock buses above it with a wide vss plate
# Keep the clock buses over 8 um from the pair's top gate bus. At 5.6 um, p2 coupled 5 aF to inp
# and 1 aF to inn, which showed as a 0.07% settling error at ss_hot.
rect m2 -16.0 -16.8 16.0 -13.3
land vss -15.0

# MIM units: sense row above the switches, banks beside the nmos row, a dummy at each group end
# Dummies have both plates on vcm, because a floating plate leaves a node that has no DC path.
msg "capacitors"
load bq_ota_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 3.4 l 3.4}]
load bq_ota
set units {
    -29.05 1.5 vcm vcm   -22.6 1.5 cmfb outp   -16.15 1.5 cmfb outp   -9.7 1.5 cmfb outp
    -3.25 1.5 cmfb outp
    -18.0 -12.5 vcm vcm   -24.45 -12.5 sap_top sap_bot   -30.9 -12.5 sbp_top sbp_bot   -37.35 -12.5 vcm vcm
}
foreach {x y top bottom} $units {
    foreach side {-1 1} {
        set xc [expr {-$side * $x}]
        box values [ongrid $xc]um [ongrid $y]um [ongrid $xc]um [ongrid $y]um
        getcell bq_ota_mim {*}[expr {$side > 0 ? "h" : ""}] child 0 0
        set xt [expr {$xc + $side * 0.73}]
        set xb [expr {$xc - $side * 2.37}]
        foreach xs [list $xt $xb] net [list $top $bottom] {
            if {$side > 0} { set net [string map $side_map $net] }
            set yt [touch s/$net $xs]
            vbar m4 $xs $y $yt 0.15
            via3 $xs $yt
            via2 $xs $yt
        }
    }
}

#---------------------------------------------------------------- input pair and PMOS cascodes
msg "pair and cascodes"
set ya -29.5
set yb -51.0
set pair_a {foldn foldn tail foldp tail foldn tail foldp tail foldn tail foldp tail foldn foldn}
set pair_gates {- inp inn/b inn/b inp inp inn/b inn/b inp inp inn/b inn/b inp -}
set casc_a {loadp loadp outp loadp outp outp}
set casc_b {loadn loadn outn loadn outn outn}
set casc_gates {- vcp vcp vcp -}
foreach {line y} [list a $ya b $yb] {
    if {$line eq "a"} {
        set pair_cols $pair_a; set pg $pair_gates; set left $casc_a; set right [lreverse $casc_b]
        foreach {net dy reach} {
            foldn 1.04 foldn  tail 0 tail  foldp -1.04 foldp
            loadp 3.12 loadp  loadn 3.12 loadn  outp -3.12 {outp outp_l}  outn -3.12 {outn outn_r}
            cp_top 5.2 cp_top  cmfb_ref 5.2 {cmfb_ref cmfb_ref_r}  vcp -5.2 {vcp vcp_l}  ref_mid -5.2 ref_mid
        } { track a/$net $net [expr {$y + $dy}] $reach }
        track a/vcp/t vcp [expr {$y + 8.32}] {vcp vcp_l}
    } else {
        set pair_cols [string map {foldp foldn foldn foldp} $pair_a]
        set pg [lmap g $pair_gates {string map {inn/b inp inp inn/b} $g}]
        set left $casc_b; set right [lreverse $casc_a]
        foreach {net dy reach} {
            foldp 1.04 foldp  tail 0 tail  foldn -1.04 foldn
            loadn 3.12 loadn  loadp 3.64 loadp  outn -3.12 outn  outp -3.64 outp
        } { track b/$net $net [expr {$y + $dy}] $reach }
        track b/vcp/b vcp [expr {$y - 8.32}] vcp
        set casc_gates {-/b vcp/b vcp/b vcp/b -/b}
    }
    track $line/inp/t inp [expr {$y + 10.32}] inp
    track $line/inn/b inn [expr {$y - 10.32}] inn
    segment $line 0 $y pfet_01v8_lvt 20 1 $pg $pair_cols
    segment $line -17.9 $y pfet_01v8_lvt 16 2 $casc_gates $left
    segment $line 17.9 $y pfet_01v8_lvt 16 2 $casc_gates $right
}

# Cascode-gate diode and the CMFB reference cascode beside the cascodes
segment a -25.7 $ya pfet_01v8_lvt 16 2 {vcp} {cp_top vcp}
segment a 25.7 $ya pfet_01v8_lvt 16 2 {vcp} {ref_mid cmfb_ref}

# Pair well on tail, with tap columns at its sides for latch-up distance
# The cascode wells reach down into the vdd well of the tail and loads, which is how their taps
# meet vdd, because the pair well leaves their strips no room for a metal path.
tap n -9.95 9.95 [expr {$ya + 11.2}] {tail}
tap n -9.95 9.95 [expr {$yb - 11.2}] {tail}
foreach x {-9.75 9.75} { tap_column n $x [expr {$yb - 11.2}] [expr {$ya + 11.2}] }
rect nwell -10.35 [expr {$yb - 11.8}] 10.35 [expr {$ya + 11.6}]
foreach side {-1 1} {
    set x0 [expr {$side * 11.65}]; set x1 [expr {$side * 27.5}]
    foreach yt [list [expr {$ya + 9.2}] [expr {$ya - 10.75}] [expr {$yb - 9.0}]] {
        tap n [expr {min($x0, $x1) + 0.4}] [expr {max($x0, $x1) - 0.4}] $yt {}
    }
    rect nwell [expr {min($x0, $x1)}] -64.4 [expr {max($x0, $x1)}] [expr {$ya + 9.6}]
}

#---------------------------------------------------------------- tail and loads
msg "tail and loads"
set yc -70.4
set yd -82.0
set tail_left {vdd vdd tail vdd tail vdd tail tail}
set tail_gates {- vbp vbp vbp vbp vbp -}
set load_c {loadp loadp vdd loadn vdd loadp vdd loadn loadn}
set load_gates {- cmfb cmfb cmfb cmfb cmfb cmfb -}
foreach {line y} [list c $yc d $yd] {
    track $line/tail tail [expr {$y + 2.08}] tail
    track $line/vbp/t vbp [expr {$y + 5.32}] vbp
    track $line/cmfb/t cmfb [expr {$y + 4.32}] cmfb
    if {$line eq "c"} {
        set loads $load_c
        track c/loadp loadp [expr {$y + 0.52}] loadp
        track c/loadn loadn [expr {$y - 0.52}] loadn
        track c/vbp vbp [expr {$y - 2.08}] vbp
        track c/vcn vcn [expr {$y - 2.6}] {vcn_l vcn_r}
    } else {
        set loads [string map {loadp loadn loadn loadp} $load_c]
        track d/loadn loadn [expr {$y + 0.52}] loadn
        track d/loadp loadp [expr {$y - 0.52}] loadp
        track d/cp_top cp_top [expr {$y - 2.08}] cp_top
        track d/ref_mid ref_mid [expr {$y - 2.08}] ref_mid
        track d/vss vss [expr {$y - 3.12}] vss
    }
    set ydrop [expr {$y - 5.7}]
    segment $line 0 $y pfet_01v8_lvt 8 2 $load_gates $loads $ydrop
    segment $line -18.1 $y pfet_01v8_lvt 10 2 $tail_gates $tail_left $ydrop
    segment $line 18.1 $y pfet_01v8_lvt 10 2 $tail_gates [lreverse $tail_left] $ydrop
}

# Tail-gate diode, NMOS-cascode-gate source, cascode-gate trim and CMFB reference load
segment c -28.2 $yc pfet_01v8_lvt 10 2 {vbp} {vdd vbp} [expr {$yc - 5.7}]
segment c 28.2 $yc pfet_01v8_lvt 10 2 {vbp} {vcn vdd} [expr {$yc - 5.7}]
track d/vcp/t vcp [expr {$yd - 1.26}] vcp_l
segment d -28.2 [expr {$yd - 2.08}] pfet_01v8_lvt 1 1 {vcp} {vdd cp_top} [expr {$yd - 5.7}]
track d/cmfb_ref/t cmfb_ref [expr {$yd + 4.32}] cmfb_ref_r
segment d 28.2 $yd pfet_01v8_lvt 8 2 {cmfb_ref} {ref_mid vdd} [expr {$yd - 5.7}]

# NMOS cascode-gate diode over its trim device, joined by a metal1 column
track d/vcn vcn [expr {$yd + 6.0}] vcn_r
track d/vcn/t vcn [expr {$yd + 7.775}] vcn_r
track d/vcn/b vcn [expr {$yd - 3.795}] vcn_r
segment d 33.0 [expr {$yd + 4.5}] nfet_01v8 6 3 {vcn} {vcn =cn_mid}
segment d 36.19 [expr {$yd - 3.12}] nfet_01v8 0.8 2.8 {vcn/b} {=cn_mid vss}
vbar m1 34.645 [expr {$yd + 1.5}] [expr {$yd - 2.85}]

# Tie the substrate beside them to the vss track
tap_column p 38.6 [expr {$yd - 3.9}] [expr {$yd + 7.9}]
via1 38.6 [touch d/vss 38.6]

foreach y [list [expr {$yc + 5.9}] [expr {$yc - 5.7}] [expr {$yd - 5.7}]] {
    tap n -29.8 29.8 $y {vdd}
}
rect nwell -30.2 [expr {$yd - 6.1}] 30.2 [expr {$yc + 6.3}]

#---------------------------------------------------------------- sinks and NMOS cascodes
msg "sinks and cascodes"
set rows {-91.7 -100.0 -108.3 -116.6}
lassign $rows y1 y2 y3 y4
set sink_a {vss vss foldp vss foldn vss foldn vss foldp vss vss}
set sink_gates {- ib ib ib ib ib ib ib ib -}
foreach y $rows line {s1 s2 s3 s4} {
    track $line/ib/t ib [expr {$y + 3.275}] ib
}
foreach {line net dy reach} {
    s1 foldp 0.52 foldp   s1 foldn -0.52 foldn
    s2 foldn 0.52 foldn   s2 foldp -0.52 foldp   s2 cp_mid 1.56 {}   s2 bias_mid 2.08 {}
    s3 foldp 0.52 foldp   s3 foldn -0.52 foldn   s3 vbp 1.56 vbp     s3 rn_mid 2.08 {}
    s4 foldn 0.52 foldn   s4 foldp -0.52 foldp
} { track $line/$net $net [expr {[set y[string index $line 1]] + $dy}] $reach }

segment s1 0 $y1 nfet_01v8 6 4 $sink_gates $sink_a [expr {$y1 - 4.15}]
segment s4 0 $y4 nfet_01v8 6 4 $sink_gates [string map {foldp foldn foldn foldp} $sink_a] [expr {$y4 - 4.15}]
set g6 {- ib ib ib ib ib}
segment s2 -13.45 $y2 nfet_01v8 6 4 $g6 {vss vss foldn vss foldp vss cp_mid} [expr {$y2 - 4.15}]
segment s2 15.6 $y2 nfet_01v8 6 4 {ib ib ib ib ib ib -} {vss bias_mid vss foldp vss foldn vss vss} [expr {$y2 - 4.15}]
segment s3 -13.45 $y3 nfet_01v8 6 4 $g6 {vss vss foldp vss foldn vss vbp} [expr {$y3 - 4.15}]
segment s3 13.45 $y3 nfet_01v8 6 4 [lreverse $g6] {rn_mid vss foldn vss foldp vss vss} [expr {$y3 - 4.15}]

# Cascode-gate units above, NMOS cascodes below, mirrored about the axis
set yu -98.0
set yl -114.5
track nu/vcn/t vcn [expr {$yu + 9.275}] vcn_l
track mu/vcn/t vcn [expr {$yu + 9.275}] vcn_r
track nu/vcp vcp -92.5 vcp_l
track mu/cmfb_ref cmfb_ref -92.5 cmfb_ref_r
track nl/outp outp -110.5 outp_l
track ml/outn outn -110.5 outn_r
track nl/vcn/t vcn [expr {$yl + 6.275}] vcn_l
track ml/vcn/t vcn [expr {$yl + 6.275}] vcn_r
segment {nu s2} -31.0 $yu nfet_01v8 18 3 {vcn} {cp_mid vcp}
segment {nu s2} -35.0 $yu nfet_01v8 18 3 {vcn} {bias_mid ib}
segment {mu s3} 35.0 $yu nfet_01v8 18 3 {vcn} {rn_mid cmfb_ref}
segment {nl s4} -34.2 $yl nfet_01v8 12 3 {vcn vcn vcn} {foldp outp foldp outp}
segment {ml s4} 34.2 $yl nfet_01v8 12 3 {vcn vcn vcn} {outn foldn outn foldn}

tap p -28.9 28.9 [expr {$y1 - 4.15}] {vss}
foreach y [list [expr {$y3 - 4.15}] [expr {$y4 - 4.15}]] {
    tap p -27.5 27.5 $y {vss}
}
tap p -28.9 31.0 [expr {$y2 - 4.15}] {vss}

#---------------------------------------------------------------- wiring
msg "tracks and trunks"
draw_tracks
check_pieces
foreach name [lsort [array names landings]] {
    set x [lindex $trunk($name) 1]
    set ys $landings($name)

    # Run a trunk over the length of its mirror image too, so that both meet the same neighbours
    foreach other [array names landings] {
        if {$other ne $name && abs([lindex $trunk($other) 1] + $x) < 0.01} {
            lappend ys {*}$landings($other)
        }
    }
    vbar m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}] 0.19
}

# Port and probe labels
msg "labels"
foreach {net layer} {
    vdd m3 vss m3 inp m3 inn m3 outp m3 outn m3 cmfb m3 cmfb_ref m3 foldp m3 foldn m3
    loadp m3 loadn m3 tail m3 ib m3 vcm m2 p1 m2 p1b m2 p2 m2 p2b m2
} {
    if {$layer eq "m3"} {
        set ys $landings($net)
        set x [lindex $trunk($net) 1]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    } else {
        set t [dict get $tracks s/$net]
        set x [lindex [dict get $t xs] 0]
        set y [dict get $t y]
    }
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c [dict get {m2 metal2 m3 metal3} $layer]
}

# Write the GDS
select top cell
lassign [box values] bx0 by0 bx1 by1
set width [expr {($bx1 - $bx0) * 0.005}]
set height [expr {($by1 - $by0) * 0.005}]
msg [format "cell %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir [file dirname $out_gds]
gds write $out_gds
msg "wrote $out_gds"
quit -noprompt
