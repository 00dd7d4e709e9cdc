#!/usr/bin/env tclsh
# gophase model bench

set here [file dirname [file normalize [info script]]]
source [file join $here extract.tcl]
source [file join $here model_run.tcl]
source [file join $here characterise.tcl]

signoff_environment model

if {[catch {
    lassign [characterise] parameters loads lags

    # write the parameters and build the model
    model::write_parameters [file join $dir gophase_params.svh] $parameters \
        "block simulations at corner $env(SIGNOFF_CORNER)"
    model::build $dir

    # run the model on the stimulus of the transistor runs, and on the channel bench's own
    foreach {range setting} $ranges {
        dict with setting {}
        set fclk_hz [extract::number $fclk]
        set fc_hz [extract::number $fc]
        set t1_s [extract::number $t1]
        set t3_s [extract::number $t3]
        set tavg_s [extract::number $tavg]
        puts "model: model runs, $range range"
        set step [model::run $dir [list +speed=$speed +fc=$fc_hz +fclk=$fclk_hz +t1=$t1_s \
            +t2=[expr {$t1_s + 20e-9}] +t3=$t3_s +tavg=$tavg_s +amp1=0.5 +amp2=5]]
        set model_step($range) [extract::need_nth $step conv_gain_db 2 1]
        set scale [expr {$fclk_hz < 1e6 ? 8.0 : 1.0}]
        set own [model::run $dir [list +speed=$speed +fc=$fc_hz +fclk=$fclk_hz \
            +t1=[expr {40e-6*$scale}] +t2=[expr {85e-6*$scale}] +t3=[expr {130e-6*$scale}] \
            +tavg=[expr {5e-6*$scale}] +amp1=0.5 +amp2=5]]
        set model_own($range) [extract::need $own conv_gain_db 2]
    }

    # run the transistor channel's dark and 5 uA segments in each range
    foreach {range setting} $ranges {
        dict with setting {}
        file mkdir [file join $dir channel_$range]
        set t2 [expr {[extract::number $t1] + 20e-9}]
        set path [deck [file join $dir channel_$range channel_$range.sp] \
            "transistor channel, $range range, dark then 5 uA" \
            ".param fc=$fc fclk=$fclk speed=$speed
* The 0.5 uA segment of the channel body is cut to 20 ns, so the tone steps from dark to 5 uA.
.param t1=$t1 t2=$t2 t3=$t3 tavg=$tavg
.include [file join $root benches channel.inc]
* KLU, the time-step tolerance and the print step as in the channel benches
.options klu trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(nt1) v(nt3) v(ntav)
tran $print $t3
.include [file join $root model step_measure.inc]
.endc"]
        puts "model: transistor channel, $range range"
        set figures [extract::figures [extract::run_deck $path]]
        set transistor($range) [extract::need $figures step_gain_db]
        set transistor_dark($range) [extract::need $figures step_dark_mv]
    }
} message]} {
    puts "model error: $message"
    exit 1
}

# report the comparison, the model's own gains and its parameters
foreach range {fast slow} {
    set tag [string toupper $range]
    puts "gain_err_${range}_db = [format %.4f [expr {$model_step($range) - $transistor($range)}]]"
    puts "transistor_gain_${range}_db = [format %.4f $transistor($range)]"
    puts "transistor_dark_${range}_mv = [format %.4f $transistor_dark($range)]"
    puts "model_step_gain_${range}_db = [format %.4f $model_step($range)]"
    foreach value $model_own($range) {
        puts "model_gain_${range}_db = [format %.4f $value]"
    }
    puts "tia_rf_${range}_kohm = [format %.4f [expr {[dict get $parameters TIA_RF_$tag]/1e3}]]"
    puts "tia_pole_${range}_mhz = [format %.4f [expr {[dict get $parameters TIA_POLE_$tag]/1e6}]]"
    puts "tia_lag_${range}_deg = [format %.3f [dict get $lags $range]]"
    puts "mix_gain_${range} = [format %.5f [dict get $parameters MIX_GAIN_$tag]]"
    puts "mix_load_${range} = [format %.5f [dict get $loads $range]]"
    puts "mix_pole_${range}_khz = [format %.3f [expr {[dict get $parameters MIX_POLE_$tag]/1e3}]]"
    puts "ota1_a0_${range}_db = [format %.3f [expr {20*log10([dict get $parameters OTA1_A0_$tag])}]]"
    puts "ota2_a0_${range}_db = [format %.3f [expr {20*log10([dict get $parameters OTA2_A0_$tag])}]]"
}
puts "bq_k = [format %.5f [expr {[dict get $parameters C_G]/[dict get $parameters C_C]}]]"
puts "bq_ce_cd = [format %.5f [expr {[dict get $parameters C_E]/[dict get $parameters C_D]}]]"
puts "bq_cc_cd = [format %.5f [expr {[dict get $parameters C_C]/[dict get $parameters C_D]}]]"
puts "bq_ca_cb = [format %.5f [expr {[dict get $parameters C_A]/[dict get $parameters C_B]}]]"
