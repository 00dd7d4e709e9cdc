* biquad DC gain, and its response at f0 relative to DC
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)

* DC gain over the last 20 us of the step
meas tran vodc avg vo from=40u to=60u
meas tran vidc avg vi from=40u to=60u
let dcgain = vodc/vidc

* response at f0 over the last two periods, in phase and in quadrature
let wt = 2*pi*(time - 60u)/25u
let oc = vo*cos(wt)
let os = vo*sin(wt)
let ic = vi*cos(wt)
let is = vi*sin(wt)
meas tran aoc avg oc from=110u to=160u
meas tran aos avg os from=110u to=160u
meas tran aic avg ic from=110u to=160u
meas tran ais avg is from=110u to=160u
let rel = 20*log10(sqrt(aoc^2 + aos^2)/sqrt(aic^2 + ais^2)/dcgain)
echo "bq_dc_gain = $&dcgain"
echo "bq_f0_rel_db = $&rel"
