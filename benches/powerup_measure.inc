* power-up times of the channel output, its references and its bias after a supply ramp

* The deck forms bias_current, the first OTA bias, from its device probes before this.

* check that every input exists
* A let that names a missing vector fails and leaves its target as it was.
let inputs = 0
let inputs = length(v(outp)) + length(v(outn)) + length(v(xdut.vcm_out))
+ + length(v(xdut.vocm_tia)) + length(bias_current) + length(v(nramp)) + length(v(nstop))
+ + length(v(nfc))
if inputs = 0
  echo "powerup_measure error: an input vector is missing"
else

  * print nothing from a run that stopped short, allowing for rounding of the last time point
  let tend = time[length(time) - 1]
  let until = v(nstop)[0]
  if tend < until - 1e-9
    echo "powerup_measure error: the run ended at $&tend s, before $&until s"
  else

    * take the signals on the uniform print grid
    * linearize replaces the current plot and interpolates every vector in it, so the scalars go first.
    unlet inputs tend until
    linearize
    let wave_output = v(outp) - v(outn)
    let wave_vcm_out = v(xdut.vcm_out)
    let wave_vocm_tia = v(xdut.vocm_tia)
    let wave_bias = bias_current
    let ramp = v(nramp)[0]
    let period = 1/v(nfc)[0]
    let grid = time[1] - time[0]
    let tend = time[length(time) - 1]

    * set each band: 1 % of the output, 1 mV on the references, 5 % of the bias current
    let relative_output = 0.01
    let absolute_output = 0
    let relative_vcm_out = 0
    let absolute_vcm_out = 1e-3
    let relative_vocm_tia = 0
    let absolute_vocm_tia = 1e-3
    let relative_bias = 0.05
    let absolute_bias = 0

    * set each averaging window in print steps
    * The references and the bias current are averaged over two clock periods, a tenth of the
    * carrier period, because the biquad's switches kick them at every clock edge and a carrier
    * period of the slow range would blur their start-up. Both windows hold a whole number of
    * print steps in either range.
    let points_output = floor(period/grid + 0.5)
    let points_vcm_out = floor(period/(10*grid) + 0.5)
    let points_vocm_tia = points_vcm_out
    let points_bias = points_vcm_out
    set powerup_failed = 0

    foreach signal output vcm_out vocm_tia bias

      * average over every window that the run holds, each taken at its centre
      let points = points_$signal
      let area = integ(wave_$signal)
      let count = length(area) - points
      let average = (area[points, length(area) - 1] - area[0, count - 1])/(points*grid)
      let centre = time[0, count - 1] + points*grid/2

      * take the settled value over the last window of the run
      let final = average[count - 1]
      let band = relative_$signal*abs(final) + absolute_$signal
      let outside = abs(average - final) gt band

      * Take the first centre after the last one outside the band, and ask for a whole carrier
      * period inside before the last centre, so that a level still drifting gives no figure.
      let left = vecmax(outside*centre)
      let settle = 0
      if left > 0
        let settle = left + grid
      end
      let spare = centre[count - 1] - settle
      if spare < period
        echo "powerup_measure error: $signal stays within its band around $&final for only $&spare s before $&tend s"
        set powerup_failed = 1
      end
      let settle_$signal = settle
      let final_$signal = final
    end

    * print the figures only if every signal settled
    if $powerup_failed = 0
      let value = ramp*1e6
      echo "ramp_us = $&value"
      let value = settle_output*1e6
      echo "powerup_us = $&value"
      let value = (settle_output - ramp)*1e6
      echo "after_ramp_us = $&value"
      let value = final_output*1000
      echo "settled_mv = $&value"
      let value = settle_vcm_out*1e6
      echo "vcm_out_us = $&value"
      let value = final_vcm_out
      echo "vcm_out_v = $&value"
      let value = settle_vocm_tia*1e6
      echo "vocm_tia_us = $&value"
      let value = final_vocm_tia
      echo "vocm_tia_v = $&value"
      let value = settle_bias*1e6
      echo "bias_us = $&value"
      let value = final_bias*1e6
      echo "bias_ua = $&value"
    end
  end
end
