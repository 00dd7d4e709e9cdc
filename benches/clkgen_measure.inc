* non-overlap and advance of the two phases, from the second period on
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran t1f when v(p1)=half fall=1
meas tran t2ar when v(p2a)=half rise=1 from=$&t1f
meas tran t2f when v(p2)=half fall=1
meas tran t1ar when v(p1a)=half rise=1 from=$&t2f
meas tran t1af when v(p1a)=half fall=1
meas tran t2af when v(p2a)=half fall=1
meas tran t2r when v(p2)=half rise=1
meas tran t2arr when v(p2a)=half rise=1
let no12 = (t2ar - t1f)*1e9
let no21 = (t1ar - t2f)*1e9
let adv1 = (t1f - t1af)*1e9
let adv2 = (t2f - t2af)*1e9
let advr = (t2r - t2arr)*1e9
echo "nonoverlap_ns = $&no12"
echo "nonoverlap_ns = $&no21"
echo "advance_ns = $&adv1"
echo "advance_ns = $&adv2"
echo "advance_rise_ns = $&advr"
