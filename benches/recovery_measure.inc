* recovery times of the carrier-period average after each event of a recovery run

* find the last window end
let tend = time[length(time) - 1]
let tlast = 0
foreach event $recovery_events
  let until = v(end_$event)[0]
  if until > tlast
    let tlast = until
  end
end

* print nothing from a run that stopped short, allowing for rounding of the last time point
if tend < tlast - 1e-9
  echo "recovery_measure error: the run ended at $&tend s, before the last window ends at $&tlast s"
else

  * integrate the output on the uniform print grid
  * linearize replaces the current plot and interpolates every vector in it, so the scalars go first.
  unlet tend tlast until
  linearize
  let vo = v(outp) - v(outn)
  let area = integ(vo)
  let grid = time[1] - time[0]
  set recovery_failed = 0

  foreach event $recovery_events
    let back = v(back_$event)[0]
    let until = v(end_$event)[0]
    let period = v(period_$event)[0]
    let half = floor(period/(2*grid) + 0.5)

    * settled level over the carrier period that ends at the reference time
    let reference = floor(v(ref_$event)[0]/grid + 0.5)
    let settled = (area[reference] - area[reference - 2*half])/(2*half*grid)

    * carrier-period averages centred from the return of the input to the end of the window
    let first = floor(back/grid + 0.5)
    let last = floor(until/grid + 0.5) - half
    let average = (area[first + half, last + half] - area[first - half, last - half])/(2*half*grid)
    let centre = time[first, last]
    let deviation = abs(average - settled)
    let outside = deviation gt 0.01*abs(settled)

    * Take the first centre after the last one outside 1 %, and ask for a whole carrier period
    * inside before the window ends, so that a level still drifting gives no figure.
    let left = vecmax(outside*centre)
    let recovery = 0
    if left > 0
      let recovery = left + grid - back
    end
    let spare = until - period/2 - (back + recovery)
    if outside[length(outside) - 1]
      echo "recovery_measure error: $event is still outside 1 % of $&settled V at $&until s"
      set recovery_failed = 1
    else
      if spare < period
        echo "recovery_measure error: $event stays within 1 % for only $&spare s before $&until s"
        set recovery_failed = 1
      end
    end
    let recovery_$event = recovery*1e6
    let level_$event = settled*1000
    let peak_$event = 100*vecmax(deviation)/abs(settled)
  end

  * print the figures only if every event recovered
  if $recovery_failed = 0
    foreach event $recovery_events
      let value = recovery_$event
      echo "{$event}_us = $&value"
      let value = level_$event
      echo "{$event}_mv = $&value"
      let value = peak_$event
      echo "{$event}_peak_pct = $&value"
    end
  end
end
