* loop gains and margins of both integrating-phase loops
save v(o1p) v(o1n) v(n1p) v(n1n) v(inp1) v(inn1) i(vt1p) i(vt1n) v(x1.cmfb)
save v(o2p) v(o2n) v(n2p) v(n2n) v(inp2) v(inn2) i(vt2p) i(vt2n) v(x2.cmfb)
save v(vcm) i(vm1) i(vm2)

* differential voltage injection, then differential current injection
alter vt1p acmag=0.5
alter vt1n acmag=-0.5
alter vt2p acmag=0.5
alter vt2n acmag=-0.5
ac dec 20 10 1g
let tv1 = -(v(o1p)-v(o1n))/(v(n1p)-v(n1n))
let tv2 = -(v(o2p)-v(o2n))/(v(n2p)-v(n2n))
let gain1 = db((v(o1p)-v(o1n))/(v(inp1)-v(inn1)))
let gain2 = db((v(o2p)-v(o2n))/(v(inp2)-v(inn2)))
alter vt1p acmag=0
alter vt1n acmag=0
alter vt2p acmag=0
alter vt2n acmag=0
alter it1p acmag=0.5
alter it1n acmag=-0.5
alter it2p acmag=0.5
alter it2n acmag=-0.5
ac dec 20 10 1g

* combine the two runs into the loop gain (Tian)
let iret1 = -(i(vt1p)-i(vt1n))
let iret2 = -(i(vt2p)-i(vt2n))
let ti1 = (1-iret1)/iret1
let ti2 = (1-iret2)/iret2
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t1db = db(t1)
let t2db = db(t2)
let t1pm = 180+cph(t1)*180/pi
let t2pm = 180+cph(t2)*180/pi
let g1db = ac1.gain1
let g2db = ac1.gain2

* read the crossings, each measure cleared first so that a failure shows
* Bring each margin into -180 to 180 deg, because the unwrapped phase of the extracted OTA's
* loops starts one turn up below 1 kHz, where the 10 Gohm DC paths set the feedback.
let fu1 = 0
let fu2 = 0
let pm1 = 0
let pm2 = 0
meas ac fu1 when t1db=0 fall=1
meas ac fu2 when t2db=0 fall=1
if fu1 > 0
  meas ac pm1 find t1pm at=fu1
  let pm1 = pm1 - 360*floor((pm1 + 180)/360)
end
if fu2 > 0
  meas ac pm2 find t2pm at=fu2
  let pm2 = pm2 - 360*floor((pm2 + 180)/360)
end
meas ac a01 find g1db at=100
meas ac a02 find g2db at=100
* report the worse differential loop
if pm1 > 0 & pm2 > 0
  let dm_pm = min(pm1, pm2)
  let gain = min(a01, a02)
  echo "dc_gain_db = $&gain"
  echo "dm_pm_deg = $&dm_pm"
  let fu1_mhz = fu1/1e6
  let fu2_mhz = fu2/1e6
  echo "ota1_dm_pm_deg = $&pm1"
  echo "ota2_dm_pm_deg = $&pm2"
  echo "ota1_dm_fu_mhz = $&fu1_mhz"
  echo "ota2_dm_fu_mhz = $&fu2_mhz"
end

* common-mode current at the outputs, then at the CMFB node
alter it1n acmag=0.5
alter it2n acmag=0.5
ac dec 20 10 1g
let za1 = (v(o1p)+v(o1n))/2
let zc1 = v(x1.cmfb)
let za2 = (v(o2p)+v(o2n))/2
let zc2 = v(x2.cmfb)
alter it1p acmag=0
alter it1n acmag=0
alter it2p acmag=0
alter it2n acmag=0
alter ic1 acmag=1
alter ic2 acmag=1
ac dec 20 10 1g
let zb1 = (v(o1p)+v(o1n))/2
let zd1 = v(x1.cmfb)
let zb2 = (v(o2p)+v(o2n))/2
let zd2 = v(x2.cmfb)

* CM loop gain from the two-port with the CMFB path taken as the only non-reciprocal part
let tc1 = ac3.zc1*(ac3.zc1-zb1)/(ac3.za1*zd1-ac3.zc1^2)
let tc2 = ac3.zc2*(ac3.zc2-zb2)/(ac3.za2*zd2-ac3.zc2^2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let tc1pm = 180+cph(tc1)*180/pi
let tc2pm = 180+cph(tc2)*180/pi
let fc1 = 0
let fc2 = 0
let pmc1 = 0
let pmc2 = 0
meas ac fc1 when tc1db=0 fall=1
meas ac fc2 when tc2db=0 fall=1
if fc1 > 0
  meas ac pmc1 find tc1pm at=fc1
  let pmc1 = pmc1 - 360*floor((pmc1 + 180)/360)
end
if fc2 > 0
  meas ac pmc2 find tc2pm at=fc2
  let pmc2 = pmc2 - 360*floor((pmc2 + 180)/360)
end

* report the worse common-mode loop
if pmc1 > 0 & pmc2 > 0
  let cm_pm = min(pmc1, pmc2)
  echo "cm_pm_deg = $&cm_pm"
  let fc1_mhz = fc1/1e6
  let fc2_mhz = fc2/1e6
  echo "ota1_cm_pm_deg = $&pmc1"
  echo "ota2_cm_pm_deg = $&pmc2"
  echo "ota1_cm_fu_mhz = $&fc1_mhz"
  echo "ota2_cm_fu_mhz = $&fc2_mhz"
end

* power up with the clocks running, input DC paths shortened so they settle in the run
alter rd1p = 1Meg
alter rd1n = 1Meg
alter rin1p = 1Meg
alter rin1n = 1Meg
alter rb2p = 1Meg
alter rb2n = 1Meg
alter rin2p = 1Meg
alter rin2n = 1Meg
alter rcf1 = 1e15
alter rcf2 = 1e15
* the clocked bank itself is present now
alter rbk1p = 1e15
alter rbk1n = 1e15
alter rbk2p = 1e15
alter rbk2n = 1e15
tran 1n $tstop 0 $tmax
let vocm1 = (v(o1p)+v(o1n))/2
meas tran ocm1 avg vocm1 from=$tavg to=$tstop
let vocm2 = (v(o2p)+v(o2n))/2
meas tran ocm2 avg vocm2 from=$tavg to=$tstop
meas tran vcm_avg avg v(vcm) from=$tavg to=$tstop
meas tran idd1 avg i(vm1) from=$tavg to=$tstop
meas tran idd2 avg i(vm2) from=$tavg to=$tstop
let ocm1_err = (ocm1-vcm_avg)*1000
let ocm2_err = (ocm2-vcm_avg)*1000
let idd1_ua = idd1*1e6
let idd2_ua = idd2*1e6
echo "ota1_out_cm_err_mv = $&ocm1_err"
echo "ota2_out_cm_err_mv = $&ocm2_err"
echo "ota1_idd_ua = $&idd1_ua"
echo "ota2_idd_ua = $&idd2_ua"
