* bias start-up bench body

.param tramp=1u

* Ramp the supply and the speed level from 0 V
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vspeed speed_drive 0 PWL(0 0 {tramp} {vdd})
Rspeed speed_drive speed 1k

Xdut vdd 0 speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out bias_blocks

* Load the current outputs with diodes
Vtia ib_tia tia_load 0
XLTIA tia_load tia_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vota1 ib_ota1 ota1_load 0
XLOTA1 ota1_load ota1_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vota2 ib_ota2 ota2_load 0
XLOTA2 ota2_load ota2_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmix iz_mix mix_load 0
XLMIX mix_load mix_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Load the references with gate capacitance
Cvocm vocm_tia 0 100f
Cvcmin vcm_in 0 100f
Cvcmout vcm_out 0 100f

.control
set num_threads=1
save vdd vocm_tia vcm_in vcm_out i(vdd) i(vtia) i(vota1) i(vota2) i(vmix)

* Accept settled currents of 0.4 to 2.5 times the 10 uA design value
* A core stuck at zero current settles at leakage, far below this window, and its 5 % band would then be meaningless
let window_low = 4e-6
let window_high = 25e-6

foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset

  * Run 150 us past the end of the ramp
  let ramp_end = $ramp
  let stop_time = ramp_end + 150e-6
  let max_step = 50e-9
  if ramp_end gt 100e-6
    let max_step = 500e-9
  end
  let tail_start = stop_time - 10e-6
  tran 10n $&stop_time 0 $&max_step

  * Average the settled values over the last 10 us
  let tail = time ge tail_start
  let core_final = mean(i(vota1) * tail) / mean(tail)
  let iz_final = mean(i(vmix) * tail) / mean(tail)

  if core_final lt window_low
    echo "bias_start: ib_ota1 $&core_final A below $&window_low A after the $ramp s ramp"
  else
    if core_final gt window_high
      echo "bias_start: ib_ota1 $&core_final A above $&window_high A after the $ramp s ramp"
    else
      if iz_final lt window_low
        echo "bias_start: iz_mix $&iz_final A below $&window_low A after the $ramp s ramp"
      else
        if iz_final gt window_high
          echo "bias_start: iz_mix $&iz_final A above $&window_high A after the $ramp s ramp"
        else
          * Find the last sample outside 5 % of the final value
          let outside = abs(i(vota1) - core_final) gt 0.05 * core_final
          let last_outside = vecmax(outside * time)
          if last_outside ge stop_time - max_step
            echo "bias_start: ib_ota1 still outside 5 % of $&core_final A at the end of the $ramp s ramp run"
          else
            * Take the first sample back inside, 0 if inside by the end of the ramp
            let first_inside = vecmin(time + (time le last_outside))
            let t_start = first_inside - ramp_end
            if t_start lt 0
              let t_start = 0
            end
            let t_start_us = t_start * 1e6
            echo "t_start_us = $&t_start_us"
          end
        end
      end
    end
  end

  * Print the settled figures of the first ramp
  if $?first_done eq 0
    set first_done
    let vocm_final = mean(v(vocm_tia) * tail) / mean(tail)
    let vcmin_final = mean(v(vcm_in) * tail) / mean(tail)
    let vcmout_final = mean(v(vcm_out) * tail) / mean(tail)
    let supply_final = mean(i(vdd) * tail) / mean(tail)
    let tia_final = mean(i(vtia) * tail) / mean(tail)
    let ota2_final = mean(i(vota2) * tail) / mean(tail)
    let ib_ota1_ua = core_final * 1e6
    let iz_mix_ua = iz_final * 1e6
    let cell_ua = (-supply_final - tia_final - core_final - ota2_final - iz_final) * 1e6
    echo "ib_ota1_ua = $&ib_ota1_ua"
    echo "iz_mix_ua = $&iz_mix_ua"
    echo "vocm_tia_v = $&vocm_final"
    echo "vcm_in_v = $&vcmin_final"
    echo "vcm_out_v = $&vcmout_final"
    echo "cell_supply_ua = $&cell_ua"
  end
end
.endc

