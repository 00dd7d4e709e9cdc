* conversion gain, sum-frequency term and supply current of a channel run

* take the segment times
let t1 = v(nt1)[0]
let t2 = v(nt2)[0]
let t3 = v(nt3)[0]
let tav = v(ntav)[0]
let fcv = v(nfc)[0]
let w0 = t1 - tav
let w1 = t2 - tav
let w2 = t3 - tav

* average the output over whole carrier periods at each segment end
let vo = v(outp) - v(outn)
meas tran vdark avg vo from=$&w0 to=$&t1
meas tran vsmall avg vo from=$&w1 to=$&t2
meas tran vlarge avg vo from=$&w2 to=$&t3

* project the large segment on twice the carrier
* Remove its mean first, so that the window edges leak no baseband into the term.
let c2 = (vo - vlarge)*cos(4*pi*fcv*time)
let s2 = (vo - vlarge)*sin(4*pi*fcv*time)
meas tran ac2 avg c2 from=$&w2 to=$&t3
meas tran as2 avg s2 from=$&w2 to=$&t3

* project the large segment on the carrier itself, the ripple that the held output carries
let c1 = (vo - vlarge)*cos(2*pi*fcv*time)
let s1 = (vo - vlarge)*sin(2*pi*fcv*time)
meas tran ac1 avg c1 from=$&w2 to=$&t3
meas tran as1 avg s1 from=$&w2 to=$&t3

* supply current over the measured segments
let idd = -i(vdd)
meas tran iavg avg idd from=$&w0 to=$&t3

* derive the figures
* A failed meas leaves its vector undefined, so the lines below then stop the run with an error.
let gsmall = 20*log10((vsmall - vdark)/0.5e-6)
let glarge = 20*log10((vlarge - vdark)/5e-6)
let base = vlarge - vdark
let sum2 = 2*sqrt(ac2^2 + as2^2)
let srel = 20*log10(sum2/abs(base))
let ripple = 2*sqrt(ac1^2 + as1^2)
let rrel = 20*log10(ripple/abs(base))
let imA = iavg*1000
let vdk = vdark*1000

* print nothing from a run that stopped short, allowing for rounding of the last time point
let tend = time[length(time) - 1]
if tend < t3 - 1e-9
  echo "channel_measure error: the run ended at $&tend s, before the last segment"
else
  echo "dark_mv = $&vdk"
  echo "conv_gain_db = $&gsmall"
  echo "conv_gain_db = $&glarge"
  echo "sum_rel_db = $&srel"
  echo "ripple_rel_db = $&rrel"
  echo "idd_ma = $&imA"
end
