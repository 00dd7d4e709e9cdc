* biquad OTA DC gains for the model, in the loop bench with the CMFB bank load

.control
set num_threads=1

* inject a differential voltage into both loops and read each OTA's own gain
alter vt1p acmag=0.5
alter vt1n acmag=-0.5
alter vt2p acmag=0.5
alter vt2n acmag=-0.5
ac dec 10 10 1k
let gain1 = db((v(o1p)-v(o1n))/(v(inp1)-v(inn1)))
let gain2 = db((v(o2p)-v(o2n))/(v(inp2)-v(inn2)))
meas ac a0_1 find gain1 at=100
meas ac a0_2 find gain2 at=100
echo "ota1_a0_db = $&a0_1"
echo "ota2_a0_db = $&a0_2"
.endc
