* biquad DC gain from a step of the differential input

* The deck defines vo and vi before this. Average each over two clock periods before the step
* and at the end of the run, so that the hold ripple drops out.
let period = 1/v(nfclk)[0]
let tstep = v(nts)[0]
let tend = time[length(time) - 1]
let w0 = tstep - 2*period
let w1 = tend - 2*period
let w2 = tend - 4*period
meas tran vo_before avg vo from=$&w0 to=$&tstep
meas tran vi_before avg vi from=$&w0 to=$&tstep
meas tran vo_after avg vo from=$&w1 to=$&tend
meas tran vi_after avg vi from=$&w1 to=$&tend
meas tran vo_earlier avg vo from=$&w2 to=$&w1

* print nothing from a short run, a missing step or an output still moving at the end
let swing_in = vi_after - vi_before
let swing_out = vo_after - vo_before
let drift = abs(vo_after - vo_earlier)
if tend < tstep + 150*period
  echo "bq_step_measure error: the run ends $&tend s, under 150 periods after the step"
else
  if abs(swing_in) < 1e-3
    echo "bq_step_measure error: no input step"
  else
    if drift > 1e-3*abs(swing_out) + 1e-6
      echo "bq_step_measure error: the output still moves by $&drift V at the end"
    else
      let gain = swing_out/swing_in
      echo "bq_dc_gain = $&gain"
    end
  end
end
