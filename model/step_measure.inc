* dark level and 5 uA conversion gain of a transistor channel step

* take the segment times
let t1 = v(nt1)[0]
let t3 = v(nt3)[0]
let tav = v(ntav)[0]
let w0 = t1 - tav
let w2 = t3 - tav

* average the output over whole carrier periods at each segment end
let vo = v(outp) - v(outn)
meas tran vdark avg vo from=$&w0 to=$&t1
meas tran vlarge avg vo from=$&w2 to=$&t3

* print nothing from a run that stopped short or a step of the wrong sign
let tend = time[length(time) - 1]
let swing = vlarge - vdark
if tend < t3 - 1e-9
  echo "step_measure error: the run ended at $&tend s, before the last segment"
else
  if swing le 0
    echo "step_measure error: the 5 uA output is not above the dark output"
  else
    let glarge = 20*log10(swing/5e-6)
    let vdk = vdark*1000
    echo "step_dark_mv = $&vdk"
    echo "step_gain_db = $&glarge"
  end
end
