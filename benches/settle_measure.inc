* settling error of the largest update after a step, output and first integrator

* The deck defines vo (the output) and vfirst (the first integrator's output) before this.
* Sample each where the advanced phase 1 starts to fall, since the next stage takes its charge
* there, and again where the advanced phase 2 starts to fall, the end of the hold. Take the start
* of each edge rather than its middle, because a falling gate already kicks the output through
* the switches.
let half = v(vdd)[length(v(vdd)) - 1]/2
let high = 0.9*v(vdd)[length(v(vdd)) - 1]
let tstart = v(nts)[0]
let period = 1/v(nfclk)[0]
let tstop = time[length(time) - 1]
let cycles = 0
let update_out = 0
let error_out = 0
let update_first = 0
let error_first = 0
let trise = 0
let tnext = 0
let k = 1

* walk the updates while a whole cycle is left
while tnext + 1.5*period < tstop
  meas tran trise when v(p1a)=half rise=$&k
  let kn = k + 1
  meas tran tnext when v(p1a)=half rise=$&kn
  if trise > tstart
    let tback = trise - period
    meas tran tbegin when v(p2a)=high fall=1 from=$&tback
    meas tran tfall when v(p1a)=high fall=1 from=$&trise
    meas tran thold when v(p2a)=high fall=1 from=$&tfall
    meas tran vbegin find vo at=$&tbegin
    meas tran vend find vo at=$&tfall
    meas tran vfinal find vo at=$&thold
    let update = abs(vfinal - vbegin)
    if update > update_out
      let update_out = update
      let error_out = abs(vend - vfinal)
    end
    meas tran vbegin find vfirst at=$&tbegin
    meas tran vend find vfirst at=$&tfall
    meas tran vfinal find vfirst at=$&thold
    let update = abs(vfinal - vbegin)
    if update > update_first
      let update_first = update
      let error_first = abs(vend - vfinal)
    end
    let cycles = cycles + 1
  end
  let k = k + 1
end

* print only from a run that saw many updates of both integrators after the step
if cycles < 20
  echo "settle_measure error: only $&cycles updates after the step"
else
  if update_out = 0 or update_first = 0
    echo "settle_measure error: an integrator never moved"
  else
    let err_out = 100*error_out/update_out
    let err_first = 100*error_first/update_first
    let err = err_out
    if err_first > err_out
      let err = err_first
    end
    let upd_out = update_out*1000
    let upd_first = update_first*1000
    echo "largest_update_mv = $&upd_out"
    echo "first_update_mv = $&upd_first"
    echo "out_settle_err_pct = $&err_out"
    echo "first_settle_err_pct = $&err_first"
    echo "settle_err_pct = $&err"
  end
end
