# bq_ota layout

# Device sizes: type, finger width (um), length (um), fingers of each device
# Bias and reference units take the finger size of the row they sit in.
array set size {
    pair   {pfet_01v8_lvt 20  1   12}
    tail   {pfet_01v8_lvt 10  2   20}
    load   {pfet_01v8_lvt 8   2   6}
    pcasc  {pfet_01v8_lvt 12  3   6}
    cpb    {pfet_01v8_lvt 0.6 1   1}
    ncasc  {nfet_01v8     12  2   2}
    cn     {nfet_01v8     4   2   1}
    cnb    {nfet_01v8     0.6 2.8 1}
    sink   {nfet_01v8     4   6   16}
    swn    {nfet_01v8_lvt 0.42 0.15 1}
    swp    {pfet_01v8_lvt 0.42 0.35 1}
}
# MIM units: side (um)
array set mim {sense 4.7 bank 3.9 dummy 3.9}

set out_gds build/gds/bq_ota.gds

# Routing pitches (um)
set track_pitch 0.52
set trunk_pitch 0.8
set seg_gap 0.5

# Trunk slots on metal3, mirrored pairs about x = 0
set trunk_slots {
    cmfb 0
    outp -1 outn 1
    foldp -2 foldn 2
    loadp -3 loadn 3
    inp -4 inn 4
    sap_top -5 san_top 5
    sap_bot -6 san_bot 6
    sbp_top -7 sbn_top 7
    sbp_bot -8 sbn_bot 8
    cmfb_ref -9 vcp 9
    vcn -10 vbp 10
    ib -11 bias_mid 11
    cp_mid -12 rn_mid 12
    ref_mid -13 tail 13
    vss -14 vdd 14
}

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

proc hbus {layer x0 x1 y} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer [expr {$x0-0.19}] [expr {$y-0.19}] [expr {$x1+0.19}] [expr {$y+0.19}]
}

proc vbar {layer x y0 y1 {half 0.115}} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x-$half}] $y0 [expr {$x+$half}] $y1
}

# Trunk bookkeeping: every point where a net's metal3 trunk must land
proc trunk_x {net} {
    global trunk_slots trunk_pitch
    if {![dict exists $trunk_slots $net]} { return "" }
    return [expr {[dict get $trunk_slots $net] * $trunk_pitch}]
}

proc land {net y kind} {
    global landings
    lappend landings($net) [list $y $kind]
}

# Draw one device segment in its own cell and measure it
# The kit's generators always draw at the origin, so each segment becomes a cell that is placed.
set cell_count 0
proc device_cell {dev w l nf pads} {
    global cell_count
    incr cell_count
    set name bq_ota_dev$cell_count
    load $name
    set topc [expr {$pads ne "bottom"}]
    set botc [expr {$pads ne "top"}]
    set params [dict merge [sky130::sky130_fd_pr__${dev}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
    sky130::sky130_fd_pr__${dev}_draw $params
    set diffc [expr {[string match p* $dev] ? "pdiffc" : "ndiffc"}]
    select top cell
    select clear
    select area $diffc
    set cb [select bbox]
    select clear
    select area polycont
    set pb [select bbox]
    select clear
    set um 0.005
    lassign $cb cx0 cy0 cx1 cy1
    lassign $pb px0 py0 px1 py1
    foreach v {cx0 cy0 cx1 cy1 px0 py0 px1 py1} { set $v [expr {[set $v] * $um}] }
    return [dict create name $name cx0 $cx0 cx1 $cx1 cy [expr {($cy0+$cy1)/2.0}] \
        ptop [expr {$py1 - 0.085}] pbot [expr {$py0 + 0.085}] \
        pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]]
}

proc place {cell x y {orient ""}} {
    load bq_ota
    select top cell
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Greedy track assignment: spans is a list of {net x0 x1 allowed}, returns net -> track
proc assign_tracks {spans} {
    set order [lsort -command {apply {{a b} {
        set la [llength [lindex $a 3]]; set lb [llength [lindex $b 3]]
        if {$la != $lb} { return [expr {$la - $lb}] }
        return [expr {([lindex $b 2]-[lindex $b 1]) > ([lindex $a 2]-[lindex $a 1]) ? 1 : -1}]
    }}} $spans]
    set used [dict create]
    set result [dict create]
    foreach s $order {
        lassign $s net x0 x1 allowed
        set done 0
        foreach t $allowed {
            set clash 0
            if {[dict exists $used $t]} {
                foreach iv [dict get $used $t] {
                    lassign $iv a b
                    if {$x0 < $b + 0.8 && $x1 > $a - 0.8} { set clash 1; break }
                }
            }
            if {!$clash} {
                dict lappend used $t [list $x0 $x1]
                dict set result $net $t
                set done 1
                break
            }
        }
        if {!$done} { error "no track left for $net" }
    }
    return $result
}

# Channel tracks for nets reaching the given x positions (net -> list), each spanning to its trunk
proc channel_tracks {xs} {
    set spans {}
    set allowed {}
    for {set t 0} {$t < 40} {incr t} { lappend allowed $t }
    dict for {net list} $xs {
        set x0 [tcl::mathfunc::min {*}$list]; set x1 [tcl::mathfunc::max {*}$list]
        set tx [trunk_x $net]
        if {$tx ne ""} { set x0 [expr {min($x0, $tx)}]; set x1 [expr {max($x1, $tx)}] }
        lappend spans [list $net $x0 $x1 $allowed]
    }
    set tracks [assign_tracks $spans]
    return [list $tracks [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]]
}

# Draw a metal2 bus over the given x positions at y, run on to its net's trunk; returns its left end
proc trunk_bus {net xs y} {
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set tx [trunk_x $net]
    if {$tx ne ""} {
        set x0 [expr {min($x0, $tx)}]; set x1 [expr {max($x1, $tx)}]
        via2 $tx $y
        land $net $y m2
    }
    hbus m2 $x0 $x1 $y
    return $x0
}

# Draw the channel buses on metal2, with a net spot where asked
proc channel_buses {xs tracks ch0 marked} {
    global track_pitch
    dict for {net list} $xs {
        set yt [expr {$ch0 - [dict get $tracks $net] * $track_pitch}]
        set x0 [trunk_bus $net $list $yt]
        if {$marked} {
            spot $net m2 $x0 $yt
        }
    }
}

# One row of segments centred on x = 0; each segment is {key gates cols pads}
proc row {name top rail topnets botnets segs} {
    global size seg_gap track_pitch
    msg "row $name"
    set kind [expr {[string match p* [lindex $size([lindex $segs 0 0]) 0]] ? "p" : "n"}]

    # Draw and measure each segment
    set infos {}
    set total 0.0
    foreach s $segs {
        lassign $s key gates cols pads
        lassign $size($key) dev w l
        set nf [llength $gates]
        if {[llength $cols] != $nf + 1} { error "$name: $key has [llength $cols] columns for $nf fingers" }
        set info [device_cell $dev $w $l $nf $pads]
        dict set info w $w
        dict set info l $l
        dict set info width [expr {[dict get $info cx1] - [dict get $info cx0] + 0.12}]
        lappend infos $info
        set total [expr {$total + [dict get $info width]}]
    }
    set total [expr {$total + $seg_gap * ([llength $segs] - 1)}]

    # Height above the device centre, so that the row hangs from its top edge
    set wmax 0
    foreach info $infos { set wmax [expr {max($wmax, [dict get $info w])}] }
    set kmax [expr {int(floor(($wmax / 2.0 - 0.225) / $track_pitch + 1e-6))}]
    set tbus_rel [expr {($kmax + 1) * $track_pitch}]
    set ytop_rel [expr {$wmax / 2.0}]
    foreach s $segs info $infos {
        if {[lindex $s 3] eq "bottom"} { continue }
        set pt [expr {[dict get $info ptop] - [dict get $info cy]}]
        set tbus_rel [expr {max($tbus_rel, $pt)}]
        set ytop_rel [expr {max($ytop_rel, $pt + 0.13)}]
    }
    if {[llength $topnets]} {
        set ytop_rel [expr {max($ytop_rel, $tbus_rel + ([llength $topnets] - 1) * $track_pitch + 0.19)}]
    }
    set yc [ongrid [expr {$top - 0.2 - 0.55 - $ytop_rel}]]

    # Place segments, collect columns and fingers
    set x [expr {-$total / 2.0}]
    set columns {}
    set fingers {}
    set wmax 0
    foreach s $segs info $infos {
        lassign $s key gates cols pads
        set x0 [ongrid [expr {$x + 0.06 - [dict get $info cx0]}]]
        set y0 [ongrid [expr {$yc - [dict get $info cy]}]]
        place [dict get $info name] $x0 $y0
        load bq_ota
        set w [dict get $info w]
        set wmax [expr {max($wmax, $w)}]
        set pitch [dict get $info pitch]
        set cxs {}
        for {set j 0} {$j < [llength $cols]} {incr j} {
            set cx [expr {$x0 + [dict get $info cx0] + 0.085 + $j * $pitch}]
            lappend cxs $cx
            lappend columns [list $cx [lindex $cols $j] $w $pads]
        }
        for {set k 0} {$k < [llength $gates]} {incr k} {
            set fx [expr {([lindex $cxs $k] + [lindex $cxs $k+1]) / 2.0}]
            set g [lindex $gates $k]
            set dummy [expr {$g eq $rail && [lindex $cols $k] eq $rail && [lindex $cols $k+1] eq $rail}]
            set outer ""
            if {$k == 0} { set outer [lindex $cxs 0] }
            if {$k == [llength $gates] - 1} { set outer [lindex $cxs end] }
            lappend fingers [list $fx $g $pads [expr {$y0 + [dict get $info ptop]}] \
                [expr {$y0 + [dict get $info pbot]}] $dummy $outer $w]
        }
        set x [expr {$x + [dict get $info width] + $seg_gap}]
    }
    set xmin [expr {-$total / 2.0}]
    set xmax [expr {$total / 2.0}]

    # Source and drain tracks inside the diffusion
    set kmax [expr {int(floor(($wmax / 2.0 - 0.225) / $track_pitch + 1e-6))}]
    set spans {}
    set netcols [dict create]
    foreach c $columns {
        lassign $c cx net w pads
        if {$net eq $rail && $pads ne "both"} { continue }
        dict lappend netcols $net $c
    }
    dict for {net cs} $netcols {
        set x0 1e9; set x1 -1e9
        set allowed {}
        for {set k -$kmax} {$k <= $kmax} {incr k} { lappend allowed $k }
        foreach c $cs {
            lassign $c cx n w
            set x0 [expr {min($x0, $cx)}]; set x1 [expr {max($x1, $cx)}]
            set ok {}
            foreach k $allowed {
                if {abs($k * $track_pitch) <= $w / 2.0 - 0.225 + 1e-6} { lappend ok $k }
            }
            set allowed $ok
        }
        set tx [trunk_x $net]
        if {$tx ne ""} { set x0 [expr {min($x0, $tx)}]; set x1 [expr {max($x1, $tx)}] }
        lappend spans [list $net $x0 $x1 $allowed]
    }
    set tracks [assign_tracks $spans]
    dict for {net cs} $netcols {
        set yt [expr {$yc + [dict get $tracks $net] * $track_pitch}]
        set cxs {}
        foreach c $cs {
            set cx [lindex $c 0]
            via1 $cx $yt
            lappend cxs $cx
        }
        trunk_bus $net $cxs $yt
    }

    # Gate buses above and below
    set ytop [expr {$yc + $wmax / 2.0}]
    set ybot [expr {$yc - $wmax / 2.0}]
    set inner [expr {$yc + $kmax * $track_pitch + $track_pitch}]
    set tbus [expr {$inner}]
    set bbus [expr {2 * $yc - $inner}]
    foreach f $fingers {
        lassign $f fx g pads pt pb
        if {$pads ne "bottom"} { set tbus [expr {max($tbus, $pt)}]; set ytop [expr {max($ytop, $pt + 0.13)}] }
        if {$pads ne "top"} { set bbus [expr {min($bbus, $pb)}]; set ybot [expr {min($ybot, $pb - 0.13)}] }
    }
    set busy [dict create]
    set i 0
    foreach net $topnets { dict set busy $net [expr {$tbus + $i * $track_pitch}]; incr i }
    if {$i} { set ytop [expr {max($ytop, $tbus + ($i - 1) * $track_pitch + 0.19)}] }
    set i 0
    foreach net $botnets { dict set busy $net [expr {$bbus - $i * $track_pitch}]; incr i }
    if {$i} { set ybot [expr {min($ybot, $bbus - ($i - 1) * $track_pitch - 0.19)}] }
    set gx [dict create]
    foreach f $fingers {
        lassign $f fx g pads pt pb dummy outer w
        if {$dummy} { continue }
        if {![dict exists $busy $g]} { error "$name: gate net $g has no bus" }
        set yb [dict get $busy $g]
        if {[lsearch $topnets $g] >= 0} {
            if {$pads eq "bottom"} { error "$name: $g needs a top contact" }
            if {$yb > $pt + 0.001} { vbar m1 $fx $pt $yb 0.13 }
        } else {
            if {$pads eq "top"} { error "$name: $g needs a bottom contact" }
            if {$yb < $pb - 0.001} { vbar m1 $fx $pb $yb 0.13 }
        }
        via1 $fx $yb
        dict lappend gx $g $fx
    }
    dict for {net xs} $gx {
        trunk_bus $net $xs [dict get $busy $net]
    }

    # Tap rails
    set rtop [expr {$ytop + 0.55}]
    set rbot [expr {$ybot - 0.55}]
    set rx0 [expr {$xmin - 0.3}]
    set rx1 [expr {$xmax + 0.3}]
    set tx [trunk_x $rail]
    if {$tx ne ""} { set rx0 [expr {min($rx0, $tx - 0.5)}]; set rx1 [expr {max($rx1, $tx + 0.5)}] }
    foreach yr [list $rtop $rbot] {
        tap_rail $kind $rx0 $rx1 $yr
        if {[trunk_x $rail] ne ""} { land $rail $yr m1 }
    }

    # Dummies: gate to the outer column
    foreach f $fingers {
        lassign $f fx g pads pt pb dummy outer w
        if {!$dummy} { continue }
        if {$outer eq ""} { error "$name: a dummy must end its segment" }
        set xo [expr {$outer < $fx ? $outer - 0.115 : $outer + 0.115}]
        if {$pads ne "bottom"} {
            rect m1 [expr {min($xo, $fx)}] [expr {$yc + $w / 2.0 - 0.3}] [expr {max($xo, $fx)}] [expr {$pt + 0.115}]
        } else {
            rect m1 [expr {min($xo, $fx)}] [expr {$pb - 0.115}] [expr {max($xo, $fx)}] [expr {$yc - $w / 2.0 + 0.3}]
        }
    }

    # Rail columns straight to the tap rail on the side without gate contacts
    foreach c $columns {
        lassign $c cx net w pads
        if {$net ne $rail || $pads eq "both"} { continue }
        if {$pads eq "top"} {
            vbar m1 $cx [expr {$yc - $w / 2.0 + 0.1}] $rbot
        } else {
            vbar m1 $cx [expr {$yc + $w / 2.0 - 0.1}] $rtop
        }
    }

    msg [format "row %s at y %.2f, rails %.2f and %.2f, %.1f um wide" $name $yc $rtop $rbot [expr {$xmax - $xmin}]]
    return [dict create xmin $rx0 xmax $rx1 \
        ybot [expr {$rbot - 0.2}] ytop [expr {$rtop + 0.2}] rtop $rtop rbot $rbot]
}

# A tap strip with its metal1 rail
proc tap_rail {kind x0 x1 y} {
    set diff [expr {$kind eq "p" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect $cont [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect li [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect mcon [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect m1 [expr {$x0+0.1}] [expr {$y-0.16}] [expr {$x1-0.1}] [expr {$y+0.16}]
}

# Finger patterns
proc repeat {pattern n} {
    set out {}
    while {[llength $out] < $n} { lappend out {*}$pattern }
    return [lrange $out 0 $n-1]
}

proc alternate {a b n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$k % 2 ? $b : $a}] }
    return $out
}

# Columns for fingers that share sources: drains alternate between fingers pairs
proc shared_source_cols {fingers drain source} {
    set cols {}
    for {set k 0} {$k < [llength $fingers]} {incr k 2} {
        lappend cols [dict get $drain [lindex $fingers $k]] $source
    }
    if {[llength $fingers] % 2} { error "odd finger count" }
    lappend cols [dict get $drain [lindex $fingers end]]
    return $cols
}

# Transmission-gate switches: pfet row over a routing channel over the nfet row
proc switches {ytop tgates} {
    global size track_pitch
    msg "switches"
    lassign $size(swp) pdev pw pl
    lassign $size(swn) ndev nw nl
    set pinfo [device_cell $pdev $pw $pl 1 top]
    set ninfo [device_cell $ndev $nw $nl 1 bottom]
    set pwidth [expr {[dict get $pinfo cx1] - [dict get $pinfo cx0] + 0.12}]
    set nwidth [expr {[dict get $ninfo cx1] - [dict get $ninfo cx0] + 0.12}]
    set pitch [ongrid [expr {max($pwidth, $nwidth) + 0.7}]]
    set count [llength $tgates]
    set dp [expr {[dict get $pinfo pitch] / 2.0}]
    set dn [expr {[dict get $ninfo pitch] / 2.0}]

    # Channel tracks for the switched nodes
    set xs [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tgates $i] ng pg a b
        set xc [expr {($i - ($count - 1) / 2.0) * $pitch}]
        dict lappend xs $a [expr {$xc - $dp}] [expr {$xc - $dn}]
        dict lappend xs $b [expr {$xc + $dp}] [expr {$xc + $dn}]
    }
    lassign [channel_tracks $xs] tracks ntracks

    # Vertical plan
    set rtop [expr {$ytop - 0.2}]
    set pbus2 [expr {$rtop - 0.75}]
    set pbus1 [expr {$pbus2 - $track_pitch}]
    set yp [expr {$pbus1 - ([dict get $pinfo ptop] - [dict get $pinfo cy])}]
    set ch0 [expr {$yp - $pw / 2.0 - 0.6}]
    set chn [expr {$ch0 - ($ntracks - 1) * $track_pitch}]
    set yn [expr {$chn - 0.6 - $nw / 2.0}]
    set nbus1 [expr {$yn + ([dict get $ninfo pbot] - [dict get $ninfo cy])}]
    set nbus2 [expr {$nbus1 - $track_pitch}]
    set rbot [expr {$nbus2 - 0.75}]

    # Devices, gates and column straps
    set gbus [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tgates $i] ng pg a b
        set xc [expr {($i - ($count - 1) / 2.0) * $pitch}]
        place [dict get $pinfo name] [ongrid [expr {$xc}]] [ongrid [expr {$yp - [dict get $pinfo cy]}]]
        place [dict get $ninfo name] [ongrid [expr {$xc}]] [ongrid [expr {$yn - [dict get $ninfo cy]}]]
        load bq_ota
        set py [expr {$pg eq "p1b" ? $pbus1 : $pbus2}]
        if {$py > $pbus1} { vbar m1 $xc $pbus1 $py 0.13 }
        via1 $xc $py
        dict lappend gbus $pg $xc
        set ny [expr {$ng eq "p1" ? $nbus1 : $nbus2}]
        if {$ny < $nbus1} { vbar m1 $xc $nbus1 $ny 0.13 }
        via1 $xc $ny
        dict lappend gbus $ng $xc
        foreach net [list $a $b] sign {-1 1} {
            set yt [expr {$ch0 - [dict get $tracks $net] * $track_pitch}]
            vbar m1 [expr {$xc + $sign * $dp}] [expr {$yp - $pw / 2.0 + 0.1}] $yt
            via1 [expr {$xc + $sign * $dp}] $yt
            vbar m1 [expr {$xc + $sign * $dn}] [expr {$yn + $nw / 2.0 - 0.1}] $yt
            via1 [expr {$xc + $sign * $dn}] $yt
        }
    }
    channel_buses $xs $tracks $ch0 1
    dict for {net list} $gbus {
        set yb [dict get [list p1b $pbus1 p2b $pbus2 p1 $nbus1 p2 $nbus2] $net]
        set x0 [tcl::mathfunc::min {*}$list]; set x1 [tcl::mathfunc::max {*}$list]
        hbus m2 $x0 $x1 $yb
        spot $net m2 $x0 $yb
    }

    # Taps and the pfet well
    set half [expr {$count * $pitch / 2.0 + 0.5}]
    tap_rail p [expr {-$half}] $half $rtop
    tap_rail n [expr {-$half}] $half $rbot
    land vdd $rtop m1
    land vss $rbot m1
    rect nwell [expr {-$half - 0.6}] [expr {$yp - $pw / 2.0 - 0.4}] [expr {$half + 0.6}] [expr {$rtop + 0.6}]
    return [dict create ybot [expr {$rbot - 0.2}] ytop [expr {$rtop + 0.6}]]
}

# Label spots for nets that have no trunk
proc spot {net layer x y} {
    global spots
    if {![info exists spots($net)]} { set spots($net) [list $layer $x $y] }
}

# MIM row: units outside the trunk band, wired up through a channel on metal2
proc capacitors {ytop units} {
    global track_pitch
    msg "capacitors"
    set cells [dict create]
    foreach u $units {
        lassign $u kind side top bot
        if {![dict exists $cells $kind]} {
            global mim cell_count
            incr cell_count
            set name bq_ota_mim$cell_count
            load $name
            set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $mim($kind) l $mim($kind)]]
            sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
            dict set cells $kind $name
        }
    }
    load bq_ota

    # Horizontal placement from the band outwards
    set band 13.0
    set gap 1.5
    set places {}
    foreach side {-1 1} {
        set edge $band
        set mine [lmap u $units {expr {[lindex $u 1] == $side ? $u : [continue]}}]
        if {$side < 0} { set mine [lreverse $mine] }
        foreach u $mine {
            lassign $u kind s top bot
            global mim
            set w $mim($kind)
            set half [expr {$w / 2.0 + 0.93}]
            set c [expr {$side * ($edge + $half)}]
            set edge [expr {$edge + 2 * $half + $gap}]
            lappend places [list $kind $side $top $bot $c $w]
        }
    }

    # Channel tracks
    set xs [dict create]
    foreach p $places {
        lassign $p kind side top bot c w
        dict lappend xs $top [expr {$c + $side * 0.73}]
        dict lappend xs $bot [expr {$c - $side * ($w / 2.0 + 0.67)}]
    }
    lassign [channel_tracks $xs] tracks ntracks
    set ch0 [expr {$ytop - 0.5}]
    set wmax 0
    foreach p $places { set wmax [expr {max($wmax, [lindex $p 5])}] }
    set yc [expr {$ch0 - ($ntracks - 1) * $track_pitch - 1.0 - $wmax / 2.0 - 0.2}]

    # Units and their stubs on metal4
    foreach p $places {
        lassign $p kind side top bot c w
        set orient [expr {$side < 0 ? "" : "h"}]
        place [dict get $cells $kind] [ongrid $c] [ongrid $yc] $orient
        load bq_ota
        set xt [expr {$c + $side * 0.73}]
        set xb [expr {$c - $side * ($w / 2.0 + 0.67)}]
        set yt [expr {$ch0 - [dict get $tracks $top] * $track_pitch}]
        set yb [expr {$ch0 - [dict get $tracks $bot] * $track_pitch}]
        vbar m4 $xt [expr {$yc + $w / 2.0 - 0.6}] $yt 0.3
        via3 $xt $yt
        via2 $xt $yt
        vbar m4 $xb [expr {$yc + $w / 2.0 - 0.3}] $yb 0.24
        via3 $xb $yb
        via2 $xb $yb
    }
    channel_buses $xs $tracks $ch0 0
    return [dict create ybot [expr {$yc - $wmax / 2.0 - 0.3}]]
}

# An n-well around a group of rows
proc well {rows} {
    set x0 1e9; set x1 -1e9; set y0 1e9; set y1 -1e9
    foreach r $rows {
        set x0 [expr {min($x0, [dict get $r xmin])}]; set x1 [expr {max($x1, [dict get $r xmax])}]
        set y0 [expr {min($y0, [dict get $r ybot])}]; set y1 [expr {max($y1, [dict get $r ytop])}]
    }
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.2}] [expr {$x1 + 0.4}] [expr {$y1 + 0.2}]
}

#----------------------------------------------------------------
msg "start"
load bq_ota
array unset landings

# Tail row: tail units with the tail-gate and NMOS-cascode-gate units at the centre
set nt [expr {[lindex $size(tail) 3] / 2}]
if {$nt % 2} { error "tail fingers must split in even halves" }
set tail_cols_l [list vdd vdd]
for {set k 0} {$k < $nt / 2} {incr k} { lappend tail_cols_l tail vdd }
lappend tail_cols_l vbp
set tail_cols_r [lreverse [lreplace $tail_cols_l end end vcn]]
set tail_gates [concat vdd [repeat vbp $nt] vbp]
set r_tail [row tail 0.0 vdd {vbp} {} [list \
    [list tail $tail_gates $tail_cols_l top] \
    [list tail [lreverse $tail_gates] $tail_cols_r top]]]

# Input pair: two rows, ABBA over BAAB, dummies at the ends
set np [expr {[lindex $size(pair) 3] / 2}]
set pair_a [repeat {A B B A} [expr {2 * $np}]]
set pair_b [lmap f $pair_a {expr {$f eq "A" ? "B" : "A"}}]
set rows_pair {}
set top [expr {[dict get $r_tail ybot] - 2.5}]
foreach pat [list $pair_a $pair_b] idx {1 2} {
    set gates [lmap f $pat {expr {$f eq "A" ? "inp" : "inn"}}]
    set cols [shared_source_cols $pat {A foldn B foldp} tail]
    lappend rows_pair [row pair$idx $top tail {inp} {inn} [list \
        [list pair {tail} {tail tail} both] \
        [list pair $gates $cols both] \
        [list pair {tail} {tail tail} both]]]
    set top [expr {[dict get [lindex $rows_pair end] ybot] - 0.6}]
}
set r_pair2 [lindex $rows_pair 1]

# Loads on cmfb, with the CMFB reference load unit at the centre
set nl [lindex $size(load) 3]
set load_l [repeat {A B B A} $nl]
set load_r [lreverse $load_l]
set r_load [row load [expr {[dict get $r_pair2 ybot] - 2.5}] vdd {cmfb} {cmfb_ref} [list \
    [list load {vdd} {vdd vdd} top] \
    [list load [repeat cmfb $nl] [shared_source_cols $load_l {A loadp B loadn} vdd] top] \
    [list load {cmfb_ref} {ref_mid vdd} bottom] \
    [list load [repeat cmfb $nl] [shared_source_cols $load_r {A loadp B loadn} vdd] top] \
    [list load {vdd} {vdd vdd} top]]]

# PMOS cascodes in finger pairs, mirrored A B A | B A B, with the vcp and reference units at the centre
set nc [expr {[lindex $size(pcasc) 3] / 2}]
set casc_l [repeat {A B} $nc]
set casc_r [lmap f [lreverse $casc_l] {expr {$f eq "A" ? "B" : "A"}}]
set segs [list [list pcasc {vdd} {vdd vdd} top]]
set casc_pair {
    A {pcasc {vcp vcp} {loadp outp loadp} top}
    B {pcasc {vcp vcp} {loadn outn loadn} top}
}
foreach f $casc_l { lappend segs [dict get $casc_pair $f] }
lappend segs {cpb {vcp} {vdd cp_top} top} {pcasc {vcp} {cp_top vcp} top} {pcasc {vcp} {ref_mid cmfb_ref} top}
foreach f $casc_r { lappend segs [dict get $casc_pair $f] }
lappend segs [list pcasc {vdd} {vdd vdd} top]
set r_pcasc [row pcasc [expr {[dict get $r_load ybot] - 0.6}] vdd {vcp} {} $segs]

# NMOS cascodes with the cascode-gate generators between them
set nn [lindex $size(ncasc) 3]
set r_ncasc [row ncasc [expr {[dict get $r_pcasc ybot] - 1.5}] vss {vcn} {} [list \
    {ncasc {vss} {vss vss} top} \
    [list ncasc [repeat vcn $nn] [alternate foldp outp [expr {$nn + 1}]] top] \
    {ncasc {vcn} {bias_mid ib} top} \
    {ncasc {vcn} {cp_mid vcp} top} \
    {cn {vcn} {vcn cn_mid} top} \
    {cnb {vcn} {cn_mid vss} top} \
    {ncasc {vcn} {cmfb_ref rn_mid} top} \
    [list ncasc [repeat vcn $nn] [alternate foldn outn [expr {$nn + 1}]] top] \
    {ncasc {vss} {vss vss} top}]]

# Sinks interdigitated, bias sink units at the centre
set ns [expr {[lindex $size(sink) 3] / 2}]
set sink_l [repeat {A B B A} [expr {2 * $ns}]]
set sink_r [lmap f [lreverse $sink_l] {expr {$f eq "A" ? "B" : "A"}}]
set r_sink [row sink [expr {[dict get $r_ncasc ybot] - 0.6}] vss {ib} {} [list \
    {sink {vss} {vss vss} top} \
    [list sink [repeat ib [llength $sink_l]] [shared_source_cols $sink_l {A foldp B foldn} vss] top] \
    {sink {ib ib} {vbp vss rn_mid} top} \
    {sink {ib ib ib} {cp_mid vss bias_mid vss} top} \
    [list sink [repeat ib [llength $sink_r]] [shared_source_cols $sink_r {A foldp B foldn} vss] top] \
    {sink {vss} {vss vss} top}]]

# CMFB switches, left half on the p side, right half mirrored
set tg_left {
    {p1 p1b sap_top cmfb}
    {p2 p2b sap_top cmfb_ref}
    {p1 p1b sap_bot outp}
    {p2 p2b sap_bot vcm}
    {p2 p2b sbp_top cmfb}
    {p1 p1b sbp_top cmfb_ref}
    {p2 p2b sbp_bot outp}
    {p1 p1b sbp_bot vcm}
}
set tg_right {}
foreach tg [lreverse $tg_left] {
    lassign $tg ng pg a b
    set map {sap_top san_top sap_bot san_bot sbp_top sbn_top sbp_bot sbn_bot outp outn}
    lappend tg_right [list $ng $pg [string map $map $b] [string map $map $a]]
}
set r_sw [switches [expr {[dict get $r_sink ybot] - 1.5}] [concat $tg_left $tg_right]]

# MIM units: outer dummy, bank a, bank b, two sense units, each half
set r_cap [capacitors [expr {[dict get $r_sw ybot] - 0.5}] {
    {dummy -1 vss vss} {bank -1 sap_top sap_bot} {bank -1 sbp_top sbp_bot}
    {sense -1 cmfb outp} {sense -1 cmfb outp}
    {sense 1 cmfb outn} {sense 1 cmfb outn}
    {bank 1 sbn_top sbn_bot} {bank 1 san_top san_bot} {dummy 1 vss vss}
}]

# Wells: the pair in its own well on tail, the PMOS rows in vdd wells
load bq_ota
well [list $r_tail]
well $rows_pair
well [list $r_load $r_pcasc]

# Trunks on metal3
msg "trunks"
foreach net [lsort [array names landings]] {
    set tx [trunk_x $net]
    set ys {}
    foreach l $landings($net) {
        lassign $l y kind
        lappend ys $y
        if {$kind eq "m1"} {
            via1 $tx $y
            via2 $tx $y
        }
    }
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    vbar m3 $tx [expr {$y0 - 0.19}] [expr {$y1 + 0.19}] 0.19
    spot $net m3 $tx [expr {($y0 + $y1) / 2.0}]
}

# Port and probe labels
msg "labels"
foreach net {vdd vss inp inn outp outn ib vcm p1 p1b p2 p2b cmfb cmfb_ref} {
    if {![info exists spots($net)]} { error "no metal to label $net" }
    lassign $spots($net) layer x y
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    set lname [dict get {m2 metal2 m3 metal3} $layer]
    label $net c $lname
}

# Write the GDS
select top cell
lassign [box values] bx0 by0 bx1 by1
msg [format "cell %.2f x %.2f um" [expr {($bx1 - $bx0) * 0.005}] [expr {($by1 - $by0) * 0.005}]]
file mkdir [file dirname $out_gds]
gds write $out_gds
msg "wrote $out_gds"
quit -noprompt
