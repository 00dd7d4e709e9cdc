* conversion gain and carrier ripple of a channel run under ambient light

* check that every input exists
* A let that names a missing vector fails and leaves its target as it was.
let inputs = 0
let inputs = length(v(outp)) + length(v(outn)) + length(v(nt1)) + length(v(nt2))
+ + length(v(ntav)) + length(v(nfc)) + length(v(nidc))
if inputs = 0
  echo "ambient_measure error: an input vector is missing"
else

  * print nothing from a run that stopped short, allowing for rounding of the last time point
  let t1 = v(nt1)[0]
  let t2 = v(nt2)[0]
  let tav = v(ntav)[0]
  let fcv = v(nfc)[0]
  let idc = v(nidc)[0]
  let tend = time[length(time) - 1]
  if tend < t2 - 1e-9
    echo "ambient_measure error: the run ended at $&tend s, before the tone segment"
  else

    * average the output over whole carrier periods at each segment end
    * A failed meas keeps an old value, so each level starts from a value that no run gives.
    let w1 = t1 - tav
    let w2 = t2 - tav
    let vo = v(outp) - v(outn)
    let vambient = 1e99
    let vtone = 1e99
    meas tran vambient avg vo from=$&w1 to=$&t1
    meas tran vtone avg vo from=$&w2 to=$&t2

    * project the tone segment on the carrier
    let c1 = (vo - vtone)*cos(2*pi*fcv*time)
    let s1 = (vo - vtone)*sin(2*pi*fcv*time)
    let ac1 = 1e99
    let as1 = 1e99
    meas tran ac1 avg c1 from=$&w2 to=$&t2
    meas tran as1 avg s1 from=$&w2 to=$&t2

    let base = vtone - vambient
    if vambient > 1e90 or vtone > 1e90 or ac1 > 1e90 or as1 > 1e90
      echo "ambient_measure error: a level could not be measured"
    else
      if base <= 0
        echo "ambient_measure error: the baseband did not rise with the tone"
      else

        * derive the figures
        * The tone carries a DC part equal to its amplitude, so the DC-to-tone ratio counts it.
        let gain = 20*log10(base/0.5e-6)
        let ripple = 2*sqrt(ac1^2 + as1^2)
        let rrel = 20*log10(ripple/base)
        let idc_ua = idc*1e6
        let ratio = (idc + 0.5e-6)/0.5e-6
        echo "ambient_ua = $&idc_ua"
        echo "dc_to_tone = $&ratio"
        echo "conv_gain_db = $&gain"
        echo "ripple_rel_db = $&rrel"
      end
    end
  end
end
