# Model parameter extraction

namespace eval extract {}

# run one ngspice deck in its own folder, keep its log beside it, and return the log
proc extract::run_deck {deck} {
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} log]
    cd $here
    set path [file rootname $deck].log
    set out [open $path w]
    puts $out $log
    close $out
    if {$failed} {
        error "ngspice failed on [file tail $deck], see $path"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error} $line]} {
            error "ngspice reported an error on [file tail $deck]: [string trim $line]"
        }
    }
    return $log
}

# collect the lines printed as "name = number"
proc extract::figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# return one value of a figure printed several times, failing unless it is a finite number
proc extract::need_nth {figures name count index} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != $count} {
        error "figure $name is missing or not printed $count times"
    }
    return [need [dict create $name [lindex [dict get $figures $name] $index]] $name]
}

# return the values of a figure, failing unless each is a finite number
proc extract::need {figures name {count 1}} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "figure $name has [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
    }
    if {$count == 1} { return [lindex $values 0] }
    return $values
}

# read a wrdata table with a header line into rows of numbers
proc extract::table {path columns} {
    if {![file exists $path]} {
        error "table $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "table $path has a garbled line: $line"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "table $path has a garbled value: $value"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 5} {
        error "table $path has only [llength $rows] rows"
    }
    return $rows
}

# solve the normal equations of a least-squares fit over the given powers
proc extract::fit {xs ys powers} {
    set n [llength $powers]
    for {set r 0} {$r < $n} {incr r} {
        for {set c 0} {$c <= $n} {incr c} { set m($r,$c) 0.0 }
    }
    foreach x $xs y $ys {
        for {set r 0} {$r < $n} {incr r} {
            set pr [expr {pow($x, [lindex $powers $r])}]
            for {set c 0} {$c < $n} {incr c} {
                set m($r,$c) [expr {$m($r,$c) + $pr*pow($x, [lindex $powers $c])}]
            }
            set m($r,$n) [expr {$m($r,$n) + $pr*$y}]
        }
    }

    # eliminate with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            if {abs($m($r,$k)) > abs($m($best,$k))} { set best $r }
        }
        if {abs($m($best,$k)) < 1e-300} { error "fit is singular" }
        for {set c 0} {$c <= $n} {incr c} {
            set swap $m($k,$c)
            set m($k,$c) $m($best,$c)
            set m($best,$c) $swap
        }
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set factor [expr {$m($r,$k)/$m($k,$k)}]
            for {set c $k} {$c <= $n} {incr c} {
                set m($r,$c) [expr {$m($r,$c) - $factor*$m($k,$c)}]
            }
        }
    }
    set coefficients [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum $m($r,$n)
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - $m($r,$c)*[lindex $coefficients $c]}]
        }
        lset coefficients $r [expr {$sum/$m($r,$r)}]
    }
    return $coefficients
}

# TIA transfer v = R_f i (1 + k2 i + k3 i^2) from the photocurrent sweep
proc extract::tia {rows} {
    set v0 [lindex $rows 0 1]
    set xs {}
    set ys {}
    foreach row $rows {
        lappend xs [expr {[lindex $row 0]*1e6}]
        lappend ys [expr {[lindex $row 1] - $v0}]
    }
    lassign [fit $xs $ys {1 2 3}] c1 c2 c3
    if {$c1 <= 0} { error "TIA transimpedance is not positive: $c1 V/uA" }
    return [dict create r_f [expr {$c1*1e6}] k2 [expr {$c2/$c1*1e6}] k3 [expr {$c3/$c1*1e12}]]
}

# mixer transfer g v (1 + k3 v^2 + k5 v^4) against the TIA output of the same sweep
proc extract::mixer {rows} {
    set u0 [lindex $rows 0 1]
    set w0 [lindex $rows 0 2]
    set xs {}
    set ys {}
    foreach row $rows {
        lappend xs [expr {[lindex $row 1] - $u0}]
        lappend ys [expr {[lindex $row 2] - $w0}]
    }
    lassign [fit $xs $ys {1 3 5}] d1 d3 d5
    if {$d1 <= 0} { error "mixer gain is not positive: $d1" }
    return [dict create g $d1 k3 [expr {$d3/$d1}] k5 [expr {$d5/$d1}]]
}

proc extract::mixer_static {mixer v} {
    dict with mixer {
        return [expr {$g*$v*(1.0 + $k3*$v*$v + $k5*$v*$v*$v*$v)}]
    }
}

# front-end parameters from the log and sweep table of model/frontend.cir
proc extract::front_end {log table_path} {
    set figures [figures $log]
    set rows [table $table_path 3]
    set tia [tia $rows]
    set mixer [mixer $rows]
    set f_tia [need $figures front_f_tia]
    set tia_dark [need $figures front_tia_dark]
    set tia_step [need $figures front_tia_step]
    set mix_dark [need $figures front_mix_dark]
    set mix_step [need $figures front_mix_step]
    set tau_step [need $figures front_tau_step]

    # the clocked C_g loads the mixer by this factor, and its step gives the loaded pole
    set static [expr {[mixer_static $mixer $tia_step] - [mixer_static $mixer $tia_dark]}]
    set load [expr {($mix_step - $mix_dark)/$static}]
    set tau_mix [expr {$tau_step - 1.0/(2*acos(-1)*$f_tia)}]
    if {$load <= 0.5 || $load > 1.01 || $tau_mix <= 0} {
        error "mixer loading is off: factor $load, time constant $tau_mix s"
    }
    return [dict create r_f [dict get $tia r_f] tia_k2 [dict get $tia k2] tia_k3 [dict get $tia k3] \
        f_tia $f_tia g_mix [expr {[dict get $mixer g]*$load}] mix_k3 [dict get $mixer k3] \
        mix_k5 [dict get $mixer k5] f_mix [expr {1.0/(2*acos(-1)*$tau_mix)}] load $load \
        vcm_out [need $figures front_vcm_out] tia_lag [need $figures front_tia_lag_deg]]
}

# DC gain of each biquad OTA from the log of model/ota_gain.cir
proc extract::ota_gains {log} {
    set figures [figures $log]
    return [dict create a0_1 [expr {pow(10, [need $figures ota1_a0_db]/20.0)}] \
        a0_2 [expr {pow(10, [need $figures ota2_a0_db]/20.0)}]]
}

# read a SPICE number with its scale suffix
proc extract::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?} $text -> value suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value*[dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# list the capacitors of each subcircuit in a netlist as {subckt name a b kind size}
proc extract::capacitors {path} {
    if {![file exists $path]} { error "netlist $path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set found {}
    set subckt ""
    foreach line [split $text \n] {
        set line [string trim [lindex [split [lindex [split $line ";"] 0] "$"] 0]]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        switch -glob -- [lindex $words 0] {
            .subckt { set subckt [lindex $words 1] }
            .ends { set subckt "" }
            x* {
                if {[lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] == 3} {
                    set w ""
                    set l ""
                    foreach word [lrange $words 4 end] {
                        regexp {^w=(\S+)} $word -> w
                        regexp {^l=(\S+)} $word -> l
                    }
                    if {$w eq "" || $l eq ""} { error "MIM capacitor without w and l: $line" }
                    lappend found [list $subckt [lindex $words 0] [lindex $words 1] [lindex $words 2] \
                        mim [list [number $w] [number $l]]]
                }
            }
            c* {
                lappend found [list $subckt [lindex $words 0] [lindex $words 1] [lindex $words 2] \
                    plain [number [lindex $words 3]]]
            }
        }
    }
    return $found
}

# name the biquad's capacitors by the nets that they join, each side summed apart
proc extract::biquad_roles {} {
    return {
        {bq_gin gtp gbp} {C_G p} {bq_gin gtn gbn} {C_G n}
        {bq_array atp abp} {C_A p} {bq_array atn abn} {C_A n}
        {bq_array ctp cbp} {C_C p} {bq_array ctn cbn} {C_C n}
        {bq_array x1p outp} {C_E p} {bq_array x1n outn} {C_E n}
        {bq_array x1n v1p} {C_D p} {bq_array x1p v1n} {C_D n}
        {bq_array x2n outp} {C_B p} {bq_array x2p outn} {C_B n}
        {bq x1p vss} {C_X1 p} {bq x1n vss} {C_X1 n}
        {bq x2p vss} {C_X2 p} {bq x2n vss} {C_X2 n}
    }
}

proc extract::lookup {sums key} {
    if {[dict exists $sums $key]} { return [dict get $sums $key] }
    return 0.0
}

# sum each role with the MIM values measured at the corner, and check that the sides agree
proc extract::biquad {capacitors mim_values} {
    set roles [biquad_roles]
    set sums {}
    foreach capacitor $capacitors {
        lassign $capacitor subckt name a b kind size
        set key ""
        foreach pair [list [list $subckt $a $b] [list $subckt $b $a]] {
            if {[dict exists $roles $pair]} { set key [dict get $roles $pair] }
        }
        if {$key eq ""} continue
        if {$kind eq "mim"} {
            if {![dict exists $mim_values $size]} { error "no measured value for a MIM of $size um" }
            set value [dict get $mim_values $size]
        } else {
            set value $size
        }
        dict set sums $key [expr {[lookup $sums $key] + $value}]
    }
    set result {}
    foreach role {C_G C_A C_C C_E C_D C_B C_X1 C_X2} {
        set p [lookup $sums [list $role p]]
        set n [lookup $sums [list $role n]]
        if {![string match C_X* $role] && ($p <= 0 || $n <= 0)} {
            error "the biquad netlist has no $role on one side"
        }
        if {abs($p - $n) > 0.01*max($p, $n)} {
            error "$role differs between the sides: $p and $n"
        }
        dict set result $role [expr {($p + $n)/2.0}]
    }
    return $result
}

# write a deck that measures every MIM size of the list at the corner
proc extract::mim_deck {path header sizes} {
    set out [open $path w]
    puts $out "* MIM capacitance at the corner"
    puts $out ".include $header"
    set index 0
    foreach size $sizes {
        lassign $size w l
        puts $out "Vm$index m$index 0 DC 0 AC 1"
        puts $out "Xm$index m$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        incr index
    }
    puts $out ".control\nset num_threads=1\nac lin 1 1meg 1meg"
    for {set k 0} {$k < $index} {incr k} {
        puts $out "let c$k = abs(i(vm$k))/(2*pi*1meg)"
        puts $out "echo \"mim_$k = \$&c$k\""
    }
    puts $out ".endc\n.end"
    close $out
}
