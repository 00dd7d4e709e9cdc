* settling error of the largest update after a step

* Sample the output where the advanced phase 1 starts to fall, since the next stage takes its charge
* there, and again where the advanced phase 2 starts to fall, the end of the hold. Take the start of
* each edge rather than its middle, because a falling gate already kicks the output through the
* switches.
let vo = v(outp) - v(outn)
let half = v(vdd)[length(v(vdd)) - 1]/2
let high = 0.9*v(vdd)[length(v(vdd)) - 1]
let tstart = v(nts)[0]
let period = 1/v(nfclk)[0]
let tstop = time[length(time) - 1]
let cycles = 0
let update_max = 0
let error_max = 0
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
    if update > update_max
      let update_max = update
      let error_max = abs(vend - vfinal)
    end
    let cycles = cycles + 1
  end
  let k = k + 1
end

* print only from a run that saw many updates after the step
if cycles < 20
  echo "settle_measure error: only $&cycles updates after the step"
else
  let err = 100*error_max/update_max
  let upd = update_max*1000
  echo "largest_update_mv = $&upd"
  echo "settle_err_pct = $&err"
end
