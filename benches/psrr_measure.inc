* supply rejection of a channel run, referred to the input as photocurrent

* check that every input exists
* A let that names a missing vector fails and leaves its target as it was.
let inputs = 0
let inputs = length(v(outp)) + length(v(outn)) + length(v(nt1)) + length(v(nseg))
+ + length(v(ntf0)) + length(v(ntav)) + length(v(ndist))
if inputs = 0
  echo "psrr_measure error: an input vector is missing"
else

  * print nothing from a run that stopped short, allowing for rounding of the last time point
  let until = v(nt1)[0] + 9*v(nseg)[0] + v(ntf0)[0]
  let tend = time[length(time) - 1]
  if tend < until - 1e-9
    echo "psrr_measure error: the run ended at $&tend s, before $&until s"
  else

    * take the output on the uniform print grid
    * A meas window ends on the first time point past its end, which let the fc ripple move a
    * level by microvolts. A window of exactly one carrier period of grid points cancels it.
    * linearize replaces the current plot and interpolates every vector in it, so the scalars go first.
    unlet inputs until tend
    linearize
    let vo = v(outp) - v(outn)
    let t1 = v(nt1)[0]
    let tseg = v(nseg)[0]
    let tf0 = v(ntf0)[0]
    let dist = v(ndist)[0]
    let grid = time[1] - time[0]
    let span = floor(v(ntav)[0]/grid + 0.5)

    * average the output over one carrier period at the end of the dark segment and of each stretch
    * Stretch 7 is one period of fclk/100 longer, which shifts the end of stretch 8.
    let last = floor(t1/grid + 0.5)
    let vdark = mean(vo[last - span, last - 1])
    foreach k 0 1 2 3 4 5 6 8
      let stop = t1 + ($k + 1)*tseg
      if $k = 8
        let stop = stop + tf0
      end
      let last = floor(stop/grid + 0.5)
      let level_$k = mean(vo[last - span, last - 1])
    end

    * slide the window over the last period of fclk/100
    * The output follows that sine at its own frequency, so the largest excursion of the window
    * from the quiet level is taken over 25 positions in one period of it.
    let reference = (level_0 + level_8)/2
    let peak_f0 = 0
    let stop_f0 = t1 + 8*tseg + tf0
    foreach position 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
      let last = floor((stop_f0 - $position*tf0/25)/grid + 0.5)
      let level = mean(vo[last - span, last - 1])
      if abs(level - reference) > peak_f0
        let peak_f0 = abs(level - reference)
      end
    end

    let gain = (level_0 - vdark)/0.5e-6
    if gain <= 0
      echo "psrr_measure error: the output did not rise with the tone"
    else

      * fit offset and sine over the three phases of each frequency
      * For a shift c + a cos(phase) + b sin(phase), the worst phase gives abs(c) + sqrt(a^2 + b^2).
      foreach first 1 4
        if $first = 1
          set band = "fc"
          let shift_0 = level_1 - reference
          let shift_1 = level_2 - reference
          let shift_2 = level_3 - reference
        else
          set band = "2fc"
          let shift_0 = level_4 - reference
          let shift_1 = level_5 - reference
          let shift_2 = level_6 - reference
        end
        let c = (shift_0 + shift_1 + shift_2)/3
        let a = (2/3)*(shift_0 + shift_1*cos(2*pi/3) + shift_2*cos(4*pi/3))
        let b = (2/3)*(shift_1*sin(2*pi/3) + shift_2*sin(4*pi/3))
        let worst = abs(c) + sqrt(a^2 + b^2)
        let phase = ph(a + j(b))*180/pi
        if c < 0
          let phase = ph(-a - j(b))*180/pi
        end
        if phase < 0
          let phase = phase + 360
        end
        let value = worst/gain*1e9
        echo "psrr_{$band}_na = $&value"
        let value = 20*log10(worst/dist)
        echo "psrr_{$band}_db = $&value"
        echo "psrr_{$band}_phase_deg = $&phase"
      end

      let value = peak_f0/gain*1e9
      echo "psrr_f0_na = $&value"
      let value = 20*log10(peak_f0/dist)
      echo "psrr_f0_db = $&value"

      * report the gain and the drift of the quiet level
      let value = 20*log10(gain)
      echo "conv_gain_db = $&value"
      let value = (level_8 - level_0)/gain*1e9
      echo "quiet_drift_na = $&value"
    end
  end
end
