* front end for the model: TIA into the mixer, the mixer into the clocked C_g branch

* supply and range pin from 0 V
Vdd vdd 0 DC {vdd} PWL(0 0 5u {vdd})
Vspd spds 0 DC {speed*vdd} PWL(0 0 5u {speed*vdd})
Rspd spds speed 10k

* bias cell, the OTA bias outputs loaded by their diodes
Xbias vdd 0 speed ib_tia ib1 ib2 iz vocm_tia vcm_in vcm_out bias_blocks
XMd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16

* photodiode, dummy and photocurrent
* Ipd carries the DC sweep and the AC probe, Istep the step of the transient.
Cpd pd 0 2p
Cpdd pdd 0 2p
Ipd pd 0 DC 0 AC 1
Istep pd 0 DC 0 PWL(0 0 {tstep} 0 {tstep+10n} {istep})

* TIA loaded by the mixer, with the wire loads of the channel
Xtia vdd 0 pd pdd tia_p tia_n ib_tia vocm_tia tia
Cw1 tia_p 0 10f
Cw2 tia_n 0 10f

* mixer with its reference held high
Vref refs 0 DC {vdd} PWL(0 0 5u {vdd})
Rref refs ref 1k
Xmix vdd 0 tia_p tia_n ref mix_p mix_n iz mixer
Cw3 mix_p 0 20f
Cw4 mix_n 0 20f

* clocked C_g branch of the biquad as the mixer's load
* Its top plates meet VCM_IN where the first OTA's virtual grounds would hold them.
Vclk clks 0 DC 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk clks clk 1k
Xck vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab clkgen
Xgin mix_p mix_n vcm_in vcm_in vcm_in p1 p1b p2 p2b p1a p1ab p2a p2ab vdd 0 bq_gin

* timing for the control section
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam fcarrier={fclk/20}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the photocurrent over the operating swing, clock stopped
option reltol=1e-6 vntol=1e-9 abstol=1e-15
dc Ipd 0 10u 0.5u
let v_tia = v(tia_p) - v(tia_n)
let v_mix = v(mix_p) - v(mix_n)
wrdata frontend_dc.txt v_tia v_mix
let vcm_out_0 = v(vcm_out)[0]
echo "front_vcm_out = $&vcm_out_0"

* take the small-signal poles at the 5 uA operating point
alter Ipd dc = 5u
ac dec 40 1k 1g
let z_tia = (v(tia_p) - v(tia_n))
let g_mix = (v(mix_p) - v(mix_n))/(v(tia_p) - v(tia_n))
let z_db = db(z_tia)
let g_db = db(g_mix)
meas ac z_low find z_db at=1k
meas ac g_low find g_db at=1k
let z_3db = z_low - 3.0103
let g_3db = g_low - 3.0103
meas ac f_tia when z_db=z_3db fall=1
meas ac f_mix_ac when g_db=g_3db fall=1
let z_phase = -180/pi*cph(z_tia)
meas ac tia_lag find z_phase at=$&fcarrier
echo "front_f_tia = $&f_tia"
echo "front_f_mix_ac = $&f_mix_ac"
echo "front_tia_lag_deg = $&tia_lag"

* step the photocurrent with the clock running
alter Ipd dc = 0
option reltol=1e-3 vntol=1e-6 abstol=1e-12
tran 2n $&tstop 0 5n
let v_tia_t = v(tia_p) - v(tia_n)
let v_mix_t = v(mix_p) - v(mix_n)
let t_before = tstep - 2u
let t_end = tstop - 2u
meas tran tia_dark avg v_tia_t from=$&t_before to=$&tstep
meas tran tia_step avg v_tia_t from=$&t_end to=$&tstop
meas tran mix_dark avg v_mix_t from=$&t_before to=$&tstep
meas tran mix_step avg v_mix_t from=$&t_end to=$&tstop
let mix_63 = mix_dark + 0.63212*(mix_step - mix_dark)
meas tran t_63 when v_mix_t=$&mix_63 rise=1 from=$&tstep

* print the figures, or nothing when the step never crossed
let tau_mix = t_63 - tstep
echo "front_tia_dark = $&tia_dark"
echo "front_tia_step = $&tia_step"
echo "front_mix_dark = $&mix_dark"
echo "front_mix_step = $&mix_step"
echo "front_tau_step = $&tau_mix"
.endc
