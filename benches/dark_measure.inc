* dark output offset, averaged over whole carrier periods at the end of the run
let vo = v(outp) - v(outn)
let tend = time[length(time) - 1]
let tstop = $tstop
meas tran vdark avg vo from=$tfrom to=$tstop

* print nothing from a run that stopped short, allowing for rounding of the last time point
if tend < tstop - 1e-9
  echo "dark_measure error: the run ended at $&tend s, before the end of the window"
else
  let offset = vdark*1000
  echo "offset_mv = $&offset"
end
