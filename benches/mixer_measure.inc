* mixer output common mode, loaded gain and load pole
op
let vcmout = (v(outp)+v(outn))/2
echo "out_cm_v = $&vcmout"
ac dec 40 100 10meg
let gd = vdb(outp,outn)-vdb(inp,inn)
meas ac g0 find gd at=100
let g3 = g0 - 3
meas ac fpole when gd=g3 fall=1
let fk = fpole/1000
echo "gmix_db = $&g0"
echo "pole_khz = $&fk"
