* write the channel output over the 5 uA step to output.dat

* take the step time and the carrier
let t1 = v(nt1)[0]
let t3 = v(nt3)[0]
let fcv = v(nfc)[0]

* form the output, the tone amplitude in uA and the time in carrier periods after the step
let vout = v(outp) - v(outn)
let amp_ua = v(amp)
let periods = (time - t1)*fcv

* resample on the print step and write one time column
* A run that stopped short writes no file, so the plot cannot show a cut waveform.
let tend = time[length(time) - 1]
if tend < t3 - 1e-9
  echo "output_write error: the run ended at $&tend s, before the settled segment"
else
  linearize vout amp_ua periods
  set wr_singlescale
  set wr_vecnames
  wrdata output.dat vout amp_ua periods
  let points = length(vout)
  echo "output_points = $&points"
end
