* cross-talk, conversion gain, supply current and overrange figures of a column run

* check the saved nodes
* A failed let leaves the vector as it was, so a missing node keeps found at 0.
set column_ready = 1
foreach node nt1 nt2 nt3 nt4 ntav nfc nvic nagg outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4
  let found = 0
  let found = length(v($node))
  if found = 0
    echo "column_measure error: the run saved no node $node"
    set column_ready = 0
  end
end
let found = 0
let found = length(i(vdd))
if found = 0
  echo "column_measure error: the run saved no supply current i(vdd)"
  set column_ready = 0
end

if $column_ready = 1

  * take the segment times
  let t1 = v(nt1)[0]
  let t2 = v(nt2)[0]
  let t3 = v(nt3)[0]
  let t4 = v(nt4)[0]
  let tav = v(ntav)[0]
  let fcv = v(nfc)[0]
  let vic = v(nvic)[0]
  let agg = v(nagg)[0]
  let tstart = time[0]
  let tend = time[length(time) - 1]

  * print nothing from a run that stopped short, allowing for rounding of the last time point
  if tend < t4 - 1e-9
    echo "column_measure error: the run ended at $&tend s, before the last segment ends at $&t4 s"
    set column_ready = 0
  else
    if (tav <= 0) | (fcv <= 0) | (vic <= 0) | (agg <= 0) | (t1 - tav < tstart) | (t2 <= t1) | (t3 <= t2) | (t4 <= t3)
      echo "column_measure error: the timing nodes are out of order or not positive"
      set column_ready = 0
    end
  end
  unlet found t1 t2 t3 t4 tav fcv vic agg tstart tend
end

if $column_ready = 1

  * integrate on the uniform print grid
  * linearize replaces the current plot and interpolates every vector in it, so the timing is read again after it.
  linearize
  let t1 = v(nt1)[0]
  let t2 = v(nt2)[0]
  let t3 = v(nt3)[0]
  let t4 = v(nt4)[0]
  let tav = v(ntav)[0]
  let period = 1/v(nfc)[0]
  let vic = v(nvic)[0]
  let agg = v(nagg)[0]
  let grid = time[1] - time[0]
  let tstart = time[0]
  let last = length(time) - 1

  * find the segment ends on the grid
  let count = floor(tav/grid + 0.5)
  let span = count*grid
  let half = floor(period/(2*grid) + 0.5)
  let n1 = floor((t1 - tstart)/grid + 0.5)
  let n2 = floor((t2 - tstart)/grid + 0.5)
  let n3 = floor((t3 - tstart)/grid + 0.5)
  let n4 = floor((t4 - tstart)/grid + 0.5)
  if n4 > last
    let n4 = last
  end
  let final = n4 - half

  if (count < 1) | (half < 1) | (n1 < count) | (n2 < half) | (final <= n3)
    echo "column_measure error: the averaging window or carrier period does not fit the print grid of $&grid s"
  else

    let centre = time[n3, final]

    * average the supply current over the measured segments
    let idd = -i(vdd)
    let charge = integ(idd)
    let n0 = n1 - count
    let supply = 1000*(charge[n4] - charge[n0])/((n4 - n0)*grid)
    echo "idd_ma = $&supply"

    * average each output over whole carrier periods at each segment end
    foreach k 1 2 3 4
      let vo = v(outp$k) - v(outn$k)
      let area = integ(vo)
      let dark = (area[n1] - area[n1 - count])/span
      let before = (area[n2] - area[n2 - count])/span
      let during = (area[n3] - area[n3 - count])/span
      let after = (area[n4] - area[n4 - count])/span
      let average = (area[n2 + half, final + half] - area[n2 - half, final - half])/(2*half*grid)
      let dark$k = dark
      let before$k = before
      let during$k = during
      let after$k = after
      let average$k = average
    end

    * derive the victims' conversion gains
    * A response under 0 dBohm is rounding on a stuck output, so it counts as none.
    foreach k 1 3 4
      let response = before$k - dark$k
      let alive$k = response gt vic
      if alive$k
        let gain = 20*log10(response/vic)
        echo "gain{$k}_db = $&gain"
        echo "conv_gain_db = $&gain"
      else
        echo "column_measure error: victim $k changes by $&response V with its tone"
      end
    end

    * derive the aggressor's change and gain
    let change = during2 - (before2 + after2)/2
    let alive2 = change gt agg
    if alive2
      let gain = 20*log10(change/agg)
      echo "gain2_db = $&gain"
      echo "conv_gain_db = $&gain"
    else
      echo "column_measure error: the aggressor, channel 2, changes by $&change V with its tone"
    end

    * compare each victim's change and drift with the aggressor's change
    * An exact zero is floored at 1e-12 (-240 dB) to keep the log finite.
    let xtalk_count = 0
    if alive2
      let worst = -1e30
      foreach k 1 3 4
        if alive$k
          let ratio = (during$k - (before$k + after$k)/2)/change
          let drift = (after$k - before$k)/change
          let size = abs(drift)
          if size < 1e-12
            let size = 1e-12
          end
          let drift_db = 20*log10(size)
          echo "drift{$k}_db = $&drift_db"
          if drift_db > -70
            echo "column_measure error: victim $k drifts by $&drift_db dB of the aggressor's change, above -70 dB"
          else
            let size = abs(ratio)
            if size < 1e-12
              let size = 1e-12
            end
            let xtalk_db = 20*log10(size)
            let xtalk_ppm = ratio*1e6
            echo "xtalk{$k}_db = $&xtalk_db"
            echo "xtalk{$k}_ppm = $&xtalk_ppm"
            if xtalk_db > worst
              let worst = xtalk_db
            end
            let xtalk_count = xtalk_count + 1
          end
        end
      end
    end
    if xtalk_count = 3
      echo "xtalk_worst_db = $&worst"
    else
      echo "column_measure error: only $&xtalk_count of the three victims give a cross-talk figure, so there is no worst"
    end

    * follow each channel's carrier-period average from t2 to t4
    * A recovery is the first centre after the last one outside 1 %, and it needs a whole carrier
    * period inside before t4, so that a level still drifting gives no figure.
    let excursion_worst = 0
    let recovery_worst = 0
    let overrange_count = 0
    foreach k 1 2 3 4
      if alive$k
        let before = before$k
        let band = 0.01*abs(before - dark$k)
        if $k = 2
          let band = 0.01*abs(change)
        end
        let average = average$k
        let deviation = abs(average - before)
        let excursion = 1000*vecmax(deviation)
        echo "excursion{$k}_mv = $&excursion"
        if ($k <> 2) & (excursion > excursion_worst)
          let excursion_worst = excursion
        end

        let outside = deviation[n3 - n2, final - n2] gt band
        let left = vecmax(outside*centre)
        let recovery = 0
        if left > 0
          let recovery = left + grid - t3
        end
        let spare = t4 - period/2 - (t3 + recovery)
        if outside[length(outside) - 1]
          echo "column_measure error: channel $k is still outside 1 % of its tone response at $&t4 s"
        else
          if spare < period
            echo "column_measure error: channel $k stays within 1 % for only $&spare s before $&t4 s"
          else
            let recovery = recovery*1e6
            echo "recovery{$k}_us = $&recovery"
            if recovery > recovery_worst
              let recovery_worst = recovery
            end
            let overrange_count = overrange_count + 1
          end
        end
      end
    end

    * print the worst only when every channel gave its figure
    let alive_victims = alive1 + alive3 + alive4
    if alive_victims = 3
      echo "excursion_worst_mv = $&excursion_worst"
    else
      echo "column_measure error: a victim does not respond, so there is no worst excursion"
    end
    if overrange_count = 4
      echo "recovery_worst_us = $&recovery_worst"
    else
      echo "column_measure error: only $&overrange_count of the four channels recover, so there is no worst recovery"
    end
  end
end
