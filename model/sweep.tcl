#!/usr/bin/env tclsh
# Carrier-offset sweep on the model

set here [file dirname [file normalize [info script]]]
source [file join $here extract.tcl]
source [file join $here model_run.tcl]
source [file join $here characterise.tcl]

signoff_environment sweep

# offsets over the biquad corner, both signs, and the tone amplitude in uA
set ratios {0.05 0.1 0.2 0.3 0.5 0.7 1 1.5 2 3 5 7 10}
set amplitude 2

if {[catch {
    lassign [characterise] parameters loads lags
    model::write_parameters [file join $dir gophase_params.svh] $parameters \
        "block simulations at corner $env(SIGNOFF_CORNER)"
    model::build $dir

    foreach {range setting} $ranges {
        dict with setting {}
        set fclk_hz [extract::number $fclk]
        set fc_hz [extract::number $fc]
        set f0 [expr {$fclk_hz/100.0}]
        set settle [expr {400.0/$fclk_hz}]

        # take the in-phase output at the same amplitude as the reference level
        puts "sweep: in-phase level, $range range"
        set reference [model::run $dir [list +speed=$speed +fc=$fc_hz +fclk=$fclk_hz +t1=0 +t2=1e-9 \
            +t3=[expr {2*$settle}] +tavg=[expr {1.0/$fc_hz}] +amp1=$amplitude +amp2=$amplitude]]
        set level [extract::need $reference v_large]
        if {$level <= 0} { error "the in-phase level is not positive: $level V" }

        # project the output on the beat over whole beat periods after the settling time
        set rows {}
        foreach sign {-1 1} {
            foreach ratio $ratios {
                set offset [expr {$sign*$ratio*$f0}]
                set period [expr {1.0/abs($offset)}]
                set periods [expr {max(1, int(ceil($settle/$period)))}]
                set stop [expr {$settle + $periods*$period}]
                set figures [model::run $dir [list +speed=$speed +fc=$fc_hz +fclk=$fclk_hz \
                    +offset=$offset +t1=0 +t2=1e-9 +t3=$stop +tproj=$settle +tavg=$period \
                    +amp1=$amplitude +amp2=$amplitude]]
                set relative [expr {20*log10([extract::need $figures baseband_v]/$level)}]
                lappend rows [list [expr {$sign*$ratio}] $relative]
                puts "sweep_${range}_rel_db = [format %.4f $relative]"
            }
        }

        # take the in-phase gain over the amplitude range, each step from dark
        foreach amplitude_step {0.5 1 2 3 4 5} {
            set figures [model::run $dir [list +speed=$speed +fc=$fc_hz +fclk=$fclk_hz \
                +t1=[expr {$settle/4}] +t2=[expr {$settle/4 + 1e-9}] +t3=[expr {1.5*$settle}] \
                +tavg=[expr {1.0/$fc_hz}] +amp1=$amplitude_step +amp2=$amplitude_step]]
            set gain [extract::need_nth $figures conv_gain_db 2 1]
            puts "gain_${range}_[string map {. p} $amplitude_step]ua_db = [format %.4f $gain]"
        }

        # write the table for the plot, lowest offset first
        set out [open [file join $dir $range.dat] w]
        puts $out "# carrier-offset response of the model, $range range, corner $env(SIGNOFF_CORNER)"
        puts $out "# tone of $amplitude uA at fc + offset, f0 = [format %g $f0] Hz"
        puts $out "# offset_over_f0 rel_db"
        foreach row [lsort -real -index 0 $rows] {
            puts $out [format "%g %.4f" {*}$row]
        }
        close $out
    }
} message]} {
    puts "sweep error: $message"
    exit 1
}
