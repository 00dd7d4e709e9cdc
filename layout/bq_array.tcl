# bq_array layout

set out_gds build/gds/bq_array.gds

proc msg {text} { puts "bq_array: $text"; flush stdout }
proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid [expr {min($x0, $x1)}]]um [ongrid [expr {min($y0, $y1)}]]um \
        [ongrid [expr {max($x0, $x1)}]]um [ongrid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
}

# Via1 with its metal1 lengthwise, for source and drain columns 0.44 um apart
proc via1_tall {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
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
    rect $layer [expr {$x-$half}] $y0 [expr {$x+$half}] $y1
}

proc hbar {layer y x0 x1 {half 0.2}} {
    rect $layer $x0 [expr {$y-$half}] $x1 [expr {$y+$half}]
}

# Swap the p and n names of a net, for the mirrored half
proc mirror_net {net} {
    return [string map {
        x1p x1n x1n x1p x2p x2n x2n x2p v1p v1n v1n v1p outp outn outn outp inp inn inn inp
        gtp gtn gtn gtp gbp gbn gbn gbp atp atn atn atp abp abn abn abp ctp ctn ctn ctp
        cbp cbn cbn cbp
    } $net]
}

# Note where a net meets its channel track; each track spans the x range it is met at
proc touch {net x} {
    global channel spans
    if {![dict exists $channel $net]} { error "no channel track for $net" }
    dict lappend spans $net $x
    return [dict get $channel $net]
}

proc draw_channel {} {
    global channel spans pieces
    dict for {net xs} $spans {
        set y [dict get $channel $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.14}]
        rect m2 $x0 [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
        lappend pieces [list $net $x0 $x1 $y]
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
proc device {dev w l topc botc x y} {
    global cell_count
    incr cell_count
    set name bq_array_d$cell_count
    load $name
    set params [dict merge [sky130::sky130_fd_pr__${dev}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $topc botc $botc]]
    sky130::sky130_fd_pr__${dev}_draw $params
    load bq_array
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $name child 0 0
}

# Tap strip with its metal1 rail
proc tap {kind x0 x1 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect $cont [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect li [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect mcon [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect m1 [expr {$x0+0.1}] [expr {$y-0.16}] [expr {$x1-0.1}] [expr {$y+0.16}]
}


msg "start"
load bq_array
set spans [dict create]
set pieces {}

#---------------------------------------------------------------- switches
msg "switches"
set yp 0.0
set yn -16.0

# Channel tracks on metal2, top to bottom. A p net's track carries its n twin on the mirrored
# half, but the integrator nodes run the whole width, and each input has a vss shield on both
# sides, so that a wire crossing the channel meets x1p and x1n, or x2p and x2n, alike.
set channel [dict create]
set track_order {
    x2p -3.32  x2n -4.36  x1p -5.4  x1n -6.44  outp -7.48  v1p -8.0  v1n -8.52  outn -9.04
    gtp -10.08  ctp -10.6  vcm_in -11.12  atp -11.64  vcm_out -12.16  inp -12.68  gbp -13.2
    abp -13.72  cbp -14.24
}
set shields {-2.8 -3.84 -4.88 -5.92 -6.96 -9.56}
foreach {net y} $track_order {
    dict set channel $net $y
    if {![dict exists $track_order [mirror_net $net]]} { dict set channel [mirror_net $net] $y }
}

# Gate buses: complements above the pmos row, phases below the nmos row
set gate_bus {p2ab 3.1 p1ab 3.62 p2b 4.14 p1b 4.66 p1 -18.0 p2 -18.52 p1a -19.04 p2a -19.56}
foreach {net y} $gate_bus { dict set channel $net $y }

# Switches of the p half from the axis out: kind, x, left node, right node, nmos gate
# tg is the bq_tg switch, tgm the bq_tgm. The switch that shorts the C_g bottom plates sits on
# the axis. The bottom-plate switches stay inside the top-plate ones, and every column on an
# integrator input has vcm_in or its own top plate beside it, because a bottom plate moves with
# the signal in phase 2, and any coupling from it to one input more than the other steps the
# integrator while it holds (about 0.2% of settling error at tt with a C_c bottom-plate column
# beside an x2p column).
set switch_table {
    tg   0.0  gbp gbn p1
    tg  -2.4  inp gbp p2
    tgm -4.8  abp v1p p2
    tgm -7.2  vcm_out abp p1
    tgm -9.6  cbp vcm_out p2
    tgm -12.0 outp cbp p1
    tg  -14.4 atp vcm_in p2a
    tg  -16.8 x2p atp p1a
    tg  -19.2 ctp vcm_in p2a
    tg  -21.6 x1p ctp p1a
    tg  -24.0 gtp vcm_in p2a
    tg  -26.4 x1p gtp p1a
}
set sizes {
    tg  {nfet_01v8 1 0.15 0.22 pfet_01v8 2 0.15 0.22}
    tgm {nfet_01v8_lvt 2 0.15 0.22 pfet_01v8_lvt 4 0.35 0.32}
}
foreach {kind xl left right gate} $switch_table {
    lassign [dict get $sizes $kind] ndev nw nl nx pdev pw pl px
    set sides [list $xl $left $right]
    if {$xl != 0} {
        lappend sides [expr {-$xl}] [mirror_net $right] [mirror_net $left]
    }
    foreach {x na nb} $sides {
        device $ndev $nw $nl 0 1 $x $yn
        device $pdev $pw $pl 1 0 $x $yp

        # Source and drain columns down and up to their channel tracks
        foreach net [list $na $nb] sign {-1 1} {
            set yt [touch $net [expr {$x + $sign * 0.27}]]
            vbar m1 [expr {$x + $sign * $px}] $yp $yt
            vbar m1 [expr {$x + $sign * $nx}] $yn $yt
            via1_tall [expr {$x + $sign * $px}] $yt
            via1_tall [expr {$x + $sign * $nx}] $yt
        }

        # Gates to their buses
        set ybus [touch ${gate}b $x]
        vbar m1 $x [expr {$yp + $pw / 2.0 + 0.14}] $ybus 0.13
        via1 $x $ybus
        set ybus [touch $gate $x]
        vbar m1 $x [expr {$yn - $nw / 2.0 - 0.1}] $ybus 0.13
        via1 $x $ybus
    }
}
tap n -27.6 27.6 5.5
rect nwell -28.4 -2.9 28.4 6.0
tap p -86.1 86.1 -20.5

#---------------------------------------------------------------- capacitor array
msg "capacitors"
load bq_array_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6.92 l 6.92}]
load bq_array

# Unit columns of the p half from the axis out: centre x, flip (1 puts the top-plate side on the
# right), rows from the top. Each unit is a branch and side (Dp is C_d of the p side), or a dummy.
# The top half of each column mirrored upside down with p and n swapped gives the bottom half,
# and the n half is the mirror image of the p half with p and n swapped, so C_b, C_d and C_e are
# common centroid about the small units in the middle rows of the inner column.
set columns {
    k1 -11.04 0 {Dp Bp Dp Bp Gp Ap Cp Gp Bn Dn Bn Dn}
    k2 -29.12 1 {Bp Dp Bp Dp Bp Dp Dn Bn Dn Bn Dn Bn}
    k3 -43.20 0 {Dp Bp Dp Bp Dp Bp Bn Dn Bn Dn Bn Dn}
    k4 -57.28 1 {Ep Ep Ep Ep Ep Ep En En En En En En}
    k5 -69.76 0 {X  Ep Ep Ep Ep Ep En En En En En X }
    ring -82.24 0 {X X X X X X X X X X X X}
}
set plates {
    Ap {atp abp}  Cp {ctp cbp}  Gp {gtp gbp}  Dp {x1n v1p}  Bp {x2n outp}  Ep {x1p outp}
    An {atn abn}  Cn {ctn cbn}  Gn {gtn gbn}  Dn {x1p v1n}  Bn {x2p outn}  En {x1n outn}
}

# Gap tracks on metal3 of the p half: x, net
# The kit keeps other metal3 1.2 um from a bottom plate, which sets the gap widths. vss
# shields part the C_a top plate from the C_g and C_c top plates, and the inputs of the two
# integrators from each other.
set gap_tracks {
    -0.40 outn  -1.20 v1n  -2.00 outp  -2.80 v1p  -3.60 gbp  -4.40 cbp  -5.20 abp
    -16.88 ctp  -17.68 gtp  -18.48 vss  -19.28 atp  -20.08 x2p  -20.88 x2n  -21.68 vss
    -22.48 x1p  -23.28 x1n
    -34.96 outn  -35.76 v1n  -36.56 outp  -37.36 v1p
    -49.04 x2p  -49.84 x2n  -50.64 x1n  -51.44 x1p
    -63.12 outn  -63.92 outp
    -75.60 x1n  -76.40 x1p
}

# Stub heights from the unit centre, top plate then bottom plate, so that the stubs of two
# columns that face one gap never cross
set stub_dy {k1 {1.5 1.5} k2 {-1.5 1.5} k3 {1.5 -1.5} k4 {-1.5 1.5} k5 {1.5 -1.5} ring {0 0}}

set row_pitch 8.52
set y_top 112.90
set rows 12
set units 0
set reach [dict create]
foreach {name xl flip cells} $columns {
    lassign [dict get $stub_dy $name] dy_top dy_bottom
    foreach side {p n} {
        set xc [expr {$side eq "p" ? $xl : -$xl}]
        set right [expr {$side eq "p" ? $flip : !$flip}]

        # Ring rows above and below every column, then the column's own rows
        set column_rows [list -1 X]
        set r 0
        foreach cell $cells { lappend column_rows $r $cell; incr r }
        lappend column_rows $rows X
        foreach {r cell} $column_rows {
            set yc [expr {$y_top - $r * $row_pitch}]
            box values [ongrid $xc]um [ongrid $yc]um [ongrid $xc]um [ongrid $yc]um
            if {$right} {
                getcell bq_array_mim h child 0 0
                set x_top [expr {$xc + 0.73}]
                set x_top_edge [expr {$xc + 3.795}]
                set x_bottom [expr {$xc - 4.13}]
            } else {
                getcell bq_array_mim child 0 0
                set x_top [expr {$xc - 0.73}]
                set x_top_edge [expr {$xc - 3.795}]
                set x_bottom [expr {$xc + 4.13}]
            }
            incr units

            # Dummies: both plates on vss, joined to their neighbours on metal4
            if {$cell eq "X"} {
                hbar m4 $yc $x_top $x_bottom 0.5
                continue
            }

            # Active units: a metal4 stub from each plate to its gap track
            set key [expr {$side eq "p" ? $cell : [string map {p n n p} $cell]}]
            lassign [dict get $plates $key] top bottom
            foreach net [list $top $bottom] x0 [list $x_top_edge $x_bottom] \
                dy [list $dy_top $dy_bottom] {
                set y [expr {$yc + $dy}]
                set target ""
                set best 1e9
                foreach {xt nt} $gap_tracks {
                    if {$side eq "n"} { set xt [expr {-$xt}]; set nt [mirror_net $nt] }
                    set distance [expr {abs($xt - $x0)}]
                    if {$nt eq $net && $distance < $best && $distance < 11.0} {
                        set target $xt
                        set best $distance
                    }
                }
                if {$target eq ""} { error "no gap track for $net beside column $name" }
                hbar m4 $y $x0 $target 0.2
                via3 $target $y
                dict lappend reach $target $y
            }
        }
    }
}
msg "$units units"

# Dummy ring: rows above and below and columns at both ends, joined on metal4
set x_ring [expr {-[lindex $columns end-2]}]
set x_inner [expr {-[lindex $columns end-6]}]
set y_bottom [expr {$y_top - $rows * $row_pitch}]
foreach y [list [expr {$y_top + $row_pitch}] $y_bottom] {
    hbar m4 $y [expr {-$x_ring}] $x_ring 0.5
}
foreach x [list [expr {-$x_ring}] $x_ring] {
    rect m4 [expr {$x - 1.0}] [expr {$y_top + $row_pitch}] [expr {$x + 1.0}] $y_bottom
}
foreach x [list [expr {-$x_inner}] $x_inner] {
    rect m4 [expr {$x - 1.0}] [expr {$y_top + $row_pitch}] [expr {$x + 1.0}] $y_top
    rect m4 [expr {$x - 1.0}] [expr {$y_bottom + $row_pitch}] [expr {$x + 1.0}] $y_bottom
}

# Gap tracks down to the channel
foreach {xt net} $gap_tracks {
    foreach x [list $xt [expr {-$xt}]] n [list $net [mirror_net $net]] {
        if {$n eq "vss"} {
            vbar m3 $x [expr {[lindex $shields 0] - 0.19}] [expr {$y_top + 2.0}] 0.25
            via2 $x [lindex $shields 0]
            continue
        }
        if {![dict exists $reach $x]} { error "gap track $n at $x serves no unit" }
        set y_high [expr {[tcl::mathfunc::max {*}[dict get $reach $x]] + 0.25}]
        set y_low [touch $n $x]

        # Run the track of a whole-width net down to its twin's channel track too, so that the
        # tracks beside it see the same length on both halves. x2p stopping 1 um short of x2n
        # beside the C_a top plate left 0.2% of settling error at ss_cold.
        set y_end [expr {min($y_low, [dict get $channel [mirror_net $n]])}]
        vbar m3 $x [expr {$y_end - 0.19}] $y_high 0.25
        via2 $x $y_low
    }
}

# Ring to the substrate tap at both ends
set y_ring_bottom [expr {$y_top - $rows * $row_pitch - 3.0}]
foreach x [list [expr {-$x_ring}] $x_ring] {
    rect m3 [expr {$x - 3.0}] $y_ring_bottom [expr {$x + 3.0}] -20.5
    via2 $x -20.5
    via1 $x -20.5
    foreach y $shields { via2 $x $y }
}
foreach y $shields {
    rect m2 [expr {-$x_ring - 0.14}] [expr {$y - 0.19}] [expr {$x_ring + 0.14}] [expr {$y + 0.19}]
    lappend pieces [list vss [expr {-$x_ring - 0.14}] [expr {$x_ring + 0.14}] $y]
}

#---------------------------------------------------------------- wiring and labels
msg "channel"
draw_channel
check_pieces

msg "labels"
foreach net [dict keys $spans] {
    set x [lindex [dict get $spans $net] 0]
    set y [dict get $channel $net]
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c metal2
}
foreach {net y} {vdd 5.5 vss -20.5} {
    box values -0.1um [ongrid [expr {$y - 0.1}]]um 0.1um [ongrid [expr {$y + 0.1}]]um
    label $net c metal1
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
