* TIA loop bench body, shared by the TIA loop decks

* measure supply current, DC transfer and bandwidth on the whole cell
Vsup vdd vddt 0
Vib ibs ib 0
Xtia vddt 0 pd pdd outp outn ib vocm tia
Cpd pd 0 2p
Cpdd pdd 0 2p
Iph pd 0 dc 0 ac 1 pwl(0 0 60u 0 61u 5u 100u 5u 101u 10u 140u 10u)
Cloadp outp 0 50f
Cloadn outn 0 50f

* open both loops of a second copy, each break closed at DC
Vibl ibsl ibl 0
Xcore vdd 0 inpl innl outpl outnl ibl vocml cmo cmi tia_core
Xfb outpl outnl fbp fbn 0 tia_feedback
Cpdl inpl 0 2p
Cpddl innl 0 2p
Cloadpl outpl 0 50f
Cloadnl outnl 0 50f
Vinjp inpl fbp dc 0 ac 0
Vinjn innl fbn dc 0 ac 0
Iinjp 0 fbp dc 0 ac 0
Iinjn 0 fbn dc 0 ac 0
Vinjc cmi cmo dc 0 ac 0
Iinjc 0 cmo dc 0 ac 0

.control
set num_threads=1
save outp outn pd vocm vocml vsup#branch vib#branch vibl#branch inpl innl fbp fbn cmi cmo outpl outnl vinjp#branch vinjn#branch vinjc#branch

* check that the bias runs and the opened copy sits at its common mode
* A bias cell left in its zero-current state also gives outputs near a zero VOCM, so test both.
op
let ib_ua = i(vibl)*1e6
let cm_err = abs((v(outpl) + v(outnl))/2 - v(vocml))
let dm_err = abs(v(outpl) - v(outnl))
let op_ok = (ib_ua gt 1) and (v(vocml) gt 0.5) and (cm_err lt 0.1) and (dm_err lt 0.05)
if op_ok eq 0
  echo "operating point of the opened loops is off: bias $&ib_ua uA, cm $&cm_err dm $&dm_err"
end

* inject differential voltage, then differential current (Middlebrook)
alter @Vinjp[acmag] = 0.5
alter @Vinjn[acmag] = 0.5
alter @Vinjn[acphase] = 180
ac dec 20 1k 10g
alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0
alter @Iinjp[acmag] = 0.5
alter @Iinjn[acmag] = 0.5
alter @Iinjn[acphase] = 180
ac dec 20 1k 10g
alter @Iinjp[acmag] = 0
alter @Iinjn[acmag] = 0

* inject at the common-mode sense node, voltage then current
alter @Vinjc[acmag] = 1
ac dec 20 1k 10g
alter @Vinjc[acmag] = 0
alter @Iinjc[acmag] = 1
ac dec 20 1k 10g
alter @Iinjc[acmag] = 0

* combine the two injections into the loop gain
let tv_dm = -(ac1.v(fbp) - ac1.v(fbn)) / (ac1.v(inpl) - ac1.v(innl))
let ti_dm = -1 / (ac2.i(vinjp) - ac2.i(vinjn)) - 1
let t_dm = (tv_dm*ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(cmo) / ac3.v(cmi)
let ti_cm = -1 / ac4.i(vinjc) - 1
let t_cm = (tv_cm*ti_cm - 1) / (tv_cm + ti_cm + 2)
let dm_db = db(t_dm)
let dm_phase = 180/pi*cph(t_dm)
let cm_db = db(t_cm)
let cm_phase = 180/pi*cph(t_cm)
let zt_db = db(ac1.v(outp) - ac1.v(outn))

* read the margins at the first unity crossing
let dm_ugf = -1
let cm_ugf = -1
let bw = -1
meas ac dm_dc find dm_db at=1e3
meas ac dm_ugf when dm_db=0 fall=1
meas ac dm_ph find dm_phase when dm_db=0 fall=1
meas ac cm_dc find cm_db at=1e3
meas ac cm_ugf when cm_db=0 fall=1
meas ac cm_ph find cm_phase when cm_db=0 fall=1
meas ac zt_dc find zt_db at=1e3
let zt_3db = zt_dc - 3
meas ac bw when zt_db=zt_3db fall=1

if op1.op_ok
  if dm_ugf gt 0
    let dm_pm = 180 + dm_ph
    let dm_ugf_mhz = dm_ugf/1e6
    echo "dm_pm_deg = $&dm_pm"
    echo "dm_ugf_mhz = $&dm_ugf_mhz"
    echo "dm_dc_gain_db = $&dm_dc"
  end
  if cm_ugf gt 0
    let cm_pm = 180 + cm_ph
    let cm_ugf_mhz = cm_ugf/1e6
    echo "cm_pm_deg = $&cm_pm"
    echo "cm_ugf_mhz = $&cm_ugf_mhz"
    echo "cm_dc_gain_db = $&cm_dc"
  end
  if bw gt 0
    let bw_mhz = bw/1e6
    echo "bw_mhz = $&bw_mhz"
  end
end

* settle from the supply ramp, then step the DC photocurrent 0, 5, 10 uA
tran 0.1u 140u
let vod = v(outp) - v(outn)
let vocd = (v(outp) + v(outn))/2 - v(vocm)
meas tran idd avg vsup#branch from=50u to=59u
meas tran vod0 avg vod from=55u to=59u
meas tran vod5 avg vod from=95u to=99u
meas tran vod10 avg vod from=135u to=139u
meas tran voc0 avg vocd from=55u to=59u
meas tran voc10 avg vocd from=135u to=139u
let idd_ua = idd*1e6
let dc0_mv = vod0*1e3
let dc5_mv = vod5*1e3
let dc10_mv = vod10*1e3
let cm0_mv = voc0*1e3
let cm10_mv = voc10*1e3
echo "idd_ua = $&idd_ua"
echo "dc_out_0ua_mv = $&dc0_mv"
echo "dc_out_5ua_mv = $&dc5_mv"
echo "dc_out_10ua_mv = $&dc10_mv"
echo "cm_err_0ua_mv = $&cm0_mv"
echo "cm_err_10ua_mv = $&cm10_mv"
.endc

