# Model characterisation from block runs

# ranges: clock, carrier, OTA bias, print step and the channel segments of the comparison
set ranges {
    fast {speed 1 fclk 4meg fc 200k period 250n print 20n t1 25u t3 60u tavg 5u}
    slow {speed 0 fclk 500k fc 25k period 2u print 160n t1 200u t3 480u tavg 40u}
}

# take the run folder, header and netlist that signoff gives a command bench
proc signoff_environment {label} {
    global env dir header netlist root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts "$label error: $name is not set; run this bench through signoff"
            exit 1
        }
    }
    set root [pwd]
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
}

# write a deck that includes the corner's header and netlist
proc deck {path title body} {
    global header netlist root
    set out [open $path w]
    puts $out "* $title"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include [file join $root cells gophase.spice]"
    puts $out ".include [file join $root cells channel.spice]"
    puts $out ".include [file join $root cells tia.spice]"
    puts $out ".include [file join $root cells bq.spice]"
    puts $out ".include [file join $root benches bias_blocks.inc]"
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

# run the block decks of both ranges, and return the model's parameters with the mixer loads and
# the TIA's phase lag at the carrier
proc characterise {} {
    global dir root header ranges
    set parameters {}
    set loads {}
    set lags {}

    # characterise the front end of each range
    foreach {range setting} $ranges {
        dict with setting {}
        file mkdir [file join $dir frontend_$range]
        set path [deck [file join $dir frontend_$range frontend_$range.sp] \
            "model front end, $range range" \
            ".param fclk=$fclk speed=$speed tstep=12u istep=5u tstop=32u
.include [file join $root model frontend.cir]"]
        puts "model: front end, $range range"
        set log [extract::run_deck $path]
        set front [extract::front_end $log [file join $dir frontend_$range frontend_dc.txt]]
        set tag [string toupper $range]
        dict set parameters TIA_RF_$tag [dict get $front r_f]
        dict set parameters TIA_K2_$tag [dict get $front tia_k2]
        dict set parameters TIA_K3_$tag [dict get $front tia_k3]
        dict set parameters TIA_POLE_$tag [dict get $front f_tia]
        dict set parameters MIX_GAIN_$tag [dict get $front g_mix]
        dict set parameters MIX_K3_$tag [dict get $front mix_k3]
        dict set parameters MIX_K5_$tag [dict get $front mix_k5]
        dict set parameters MIX_POLE_$tag [dict get $front f_mix]
        dict set parameters VCM_OUT [dict get $front vcm_out]
        dict set loads $range [dict get $front load]
        dict set lags $range [dict get $front tia_lag]
    }

    # take each OTA's DC gain from the loop bench with its switched CMFB load
    foreach {range setting} $ranges {
        dict with setting {}
        file mkdir [file join $dir ota_$range]
        set path [deck [file join $dir ota_$range ota_$range.sp] "model OTA gains, $range range" \
            ".param speed=$speed period=$period
.include [file join $root benches ota_bias.inc]
.include [file join $root benches ota_loops.inc]
.include [file join $root model ota_gain.cir]"]
        puts "model: OTA gains, $range range"
        set gains [extract::ota_gains [extract::run_deck $path]]
        set tag [string toupper $range]
        dict set parameters OTA1_A0_$tag [dict get $gains a0_1]
        dict set parameters OTA2_A0_$tag [dict get $gains a0_2]
    }

    # measure each MIM size of the biquad at the corner, then sum the capacitors by role
    set capacitors [concat [extract::capacitors [file join $root cells bq.spice]] \
        [extract::capacitors [file join $root cells bq_array.spice]]]
    set sizes {}
    foreach capacitor $capacitors {
        if {[lindex $capacitor 4] eq "mim" && [lsearch -exact $sizes [lindex $capacitor 5]] < 0} {
            lappend sizes [lindex $capacitor 5]
        }
    }
    file mkdir [file join $dir mim]
    set path [file join $dir mim mim.sp]
    extract::mim_deck $path $header $sizes
    puts "model: MIM values of [llength $sizes] sizes"
    set figures [extract::figures [extract::run_deck $path]]
    set mim_values {}
    set index 0
    foreach size $sizes {
        dict set mim_values $size [extract::need $figures mim_$index]
        incr index
    }
    set parameters [dict merge $parameters [extract::biquad $capacitors $mim_values]]

    return [list $parameters $loads $lags]
}
