* biquad DC gain, and f0 and Q fitted to the response at four tones

* The deck drives a DC level and tones at 1 to 4 times nfbase, and gives the clock (nfclk) and
* the time the response needs to settle (ntsettle).
let fclk = v(nfclk)[0]
let fbase = v(nfbase)[0]
let tsettle = v(ntsettle)[0]
let tstop = time[length(time) - 1]
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)

* take the last whole periods of the lowest tone after settling
let periods = floor((tstop - tsettle)*fbase + 1e-6)
let tfrom = tstop - periods/fbase
let found = 1
if periods < 1
  let found = 0
  echo "bq_response_measure error: the run ends before one whole tone period after settling"
end

if found = 1
  * DC level
  meas tran vodc avg vo from=$&tfrom to=$&tstop
  meas tran vidc avg vi from=$&tfrom to=$&tstop
  let gain = vector(5)
  let level_in = vector(5)
  let level_out = vector(5)
  let level_in[0] = abs(vidc)
  let level_out[0] = abs(vodc)
  let gain[0] = abs(vodc/vidc)

  * each tone in phase and in quadrature
  let tone = 1
  while tone <= 4
    let angle = 2*pi*tone*fbase*time
    let oc = vo*cos(angle)
    let os = vo*sin(angle)
    let ic = vi*cos(angle)
    let is = vi*sin(angle)
    meas tran aoc avg oc from=$&tfrom to=$&tstop
    meas tran aos avg os from=$&tfrom to=$&tstop
    meas tran aic avg ic from=$&tfrom to=$&tstop
    meas tran ais avg is from=$&tfrom to=$&tstop
    let level_in[tone] = 2*sqrt(aic^2 + ais^2)
    let level_out[tone] = 2*sqrt(aoc^2 + aos^2)
    let gain[tone] = sqrt((aoc^2 + aos^2)/(aic^2 + ais^2))
    let tone = tone + 1
  end

  * Refuse a level under 1 mV, because a missing input or output would fit to anything.
  if vecmin(level_in) < 1m or vecmin(level_out) < 1m
    let found = 0
    echo "bq_response_measure error: a DC or tone level under 1 mV at the input or output"
  end
end

if found = 1
  * fit 1/|H|^2 = c0 + c1 u^2 + c2 u^4 with u = f/(2 fbase), weighted to relative error
  compose u values 0 0.5 1 1.5 2
  let s = u*u
  let y = 1/(gain*gain)
  let w = 1/(y*y)
  let m00 = mean(w)
  let m01 = mean(w*s)
  let m02 = mean(w*s*s)
  let m12 = mean(w*s*s*s)
  let m22 = mean(w*s*s*s*s)
  let r0 = mean(w*y)
  let r1 = mean(w*y*s)
  let r2 = mean(w*y*s*s)
  let det = m00*(m02*m22 - m12*m12) - m01*(m01*m22 - m12*m02) + m02*(m01*m12 - m02*m02)
  let c0 = (r0*(m02*m22 - m12*m12) - m01*(r1*m22 - m12*r2) + m02*(r1*m12 - m02*r2))/det
  let c1 = (m00*(r1*m22 - m12*r2) - r0*(m01*m22 - m12*m02) + m02*(m01*r2 - r1*m02))/det
  let c2 = (m00*(m02*r2 - r1*m12) - m01*(m01*r2 - r1*m02) + r0*(m01*m12 - m02*m02))/det
  if c0 <= 0 or c2 <= 0
    let found = 0
    echo "bq_response_measure error: the response fits no second-order low-pass"
  else
    let qinv2 = 2 + c1/sqrt(c0*c2)
    if qinv2 <= 0
      let found = 0
      echo "bq_response_measure error: the fit gives no real Q"
    end
  end
end

* Refuse a fit that misses the points by more than 1% rms, as one with a third pole near the
* tones does.
if found = 1
  let misfit = sqrt((c0 + c1*s + c2*s*s)/y) - 1
  let misfit_pct = 100*sqrt(mean(misfit*misfit))
  if misfit_pct > 1
    let found = 0
    echo "bq_response_measure error: the fit misses the points by $&misfit_pct % rms"
  end
end

if found = 1
  let dcgain = vodc/vidc
  let f0 = 2*fbase*(c0/c2)^0.25
  let f0ratio = fclk/f0
  let q = 1/sqrt(qinv2)
  let fitgain = 1/sqrt(c0)
  echo "bq_dc_gain = $&dcgain"
  echo "bq_fit_gain = $&fitgain"
  echo "bq_f0_ratio = $&f0ratio"
  echo "bq_q = $&q"
  echo "bq_fit_rms_pct = $&misfit_pct"
end
