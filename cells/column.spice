* gophase four-channel column
.subckt column vdd vss speed ref clk pd1 pd2 pd3 pd4 pdd1 pdd2 pdd3 pdd4 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4

* shared bias and references, at the pad end
Xbias vdd vss vocm_tia0 vcm_in0 vcm_out0 igm1 iz1 igm2 iz2 igm3 iz3 igm4 iz4 bias

* the four channels, one pitch apart
Xch1 vdd1 vss1 pd1 pdd1 ref1 clk1 speed1 outp1 outn1 igm1_ch iz1_ch vocm_tia1 vcm_in1 vcm_out1 channel
Xch2 vdd2 vss2 pd2 pdd2 ref2 clk2 speed2 outp2 outn2 igm2_ch iz2_ch vocm_tia2 vcm_in2 vcm_out2 channel
Xch3 vdd3 vss3 pd3 pdd3 ref3 clk3 speed3 outp3 outn3 igm3_ch iz3_ch vocm_tia3 vcm_in3 vcm_out3 channel
Xch4 vdd4 vss4 pd4 pdd4 ref4 clk4 speed4 outp4 outn4 igm4_ch iz4_ch vocm_tia4 vcm_in4 vcm_out4 channel

* Decouple the supply at each channel
* The capacitors are the upper MIM (met4 to met5) over the channel's own blocks, 10% of its area.
XCD1 vdd1 vss1 sky130_fd_pr__cap_mim_m3_2 w=80 l=80 ; 12.8 pF
XCD2 vdd2 vss2 sky130_fd_pr__cap_mim_m3_2 w=80 l=80
XCD3 vdd3 vss3 sky130_fd_pr__cap_mim_m3_2 w=80 l=80
XCD4 vdd4 vss4 sky130_fd_pr__cap_mim_m3_2 w=80 l=80

* Load the supply rails along the column
* A channel of about 64,000 um2 (make area) laid out square gives a pitch of 252 um. The rails are 20 um of met4
* (0.047 ohm/sq), 0.59 ohm and about 60 fF a pitch.
Rvdd1 vdd vdd1 0.59
Rvss1 vss vss1 0.59
Cvdd1 vdd1 vss1 60f
Rvdd2 vdd1 vdd2 0.59
Rvss2 vss1 vss2 0.59
Cvdd2 vdd2 vss2 60f
Rvdd3 vdd2 vdd3 0.59
Rvss3 vss2 vss3 0.59
Cvdd3 vdd3 vss3 60f
Rvdd4 vdd3 vdd4 0.59
Rvss4 vss3 vss4 0.59
Cvdd4 vdd4 vss4 60f

* Load the signal lines along the column
* Every line is 0.5 um of met2 (0.125 ohm/sq) between neighbours, 63 ohm and about 46 fF a pitch
* from its area, fringe and side-wall capacitance.
Rclk1 clk clk1 63
Cclk1 clk1 vss1 46f
Rclk2 clk1 clk2 63
Cclk2 clk2 vss2 46f
Rclk3 clk2 clk3 63
Cclk3 clk3 vss3 46f
Rclk4 clk3 clk4 63
Cclk4 clk4 vss4 46f
Rref1 ref ref1 63
Cref1 ref1 vss1 46f
Rref2 ref1 ref2 63
Cref2 ref2 vss2 46f
Rref3 ref2 ref3 63
Cref3 ref3 vss3 46f
Rref4 ref3 ref4 63
Cref4 ref4 vss4 46f
Rspeed1 speed speed1 63
Cspeed1 speed1 vss1 46f
Rspeed2 speed1 speed2 63
Cspeed2 speed2 vss2 46f
Rspeed3 speed2 speed3 63
Cspeed3 speed3 vss3 46f
Rspeed4 speed3 speed4 63
Cspeed4 speed4 vss4 46f
Rvocm_tia1 vocm_tia0 vocm_tia1 63
Cvocm_tia1 vocm_tia1 vss1 46f
Rvocm_tia2 vocm_tia1 vocm_tia2 63
Cvocm_tia2 vocm_tia2 vss2 46f
Rvocm_tia3 vocm_tia2 vocm_tia3 63
Cvocm_tia3 vocm_tia3 vss3 46f
Rvocm_tia4 vocm_tia3 vocm_tia4 63
Cvocm_tia4 vocm_tia4 vss4 46f
Rvcm_in1 vcm_in0 vcm_in1 63
Cvcm_in1 vcm_in1 vss1 46f
Rvcm_in2 vcm_in1 vcm_in2 63
Cvcm_in2 vcm_in2 vss2 46f
Rvcm_in3 vcm_in2 vcm_in3 63
Cvcm_in3 vcm_in3 vss3 46f
Rvcm_in4 vcm_in3 vcm_in4 63
Cvcm_in4 vcm_in4 vss4 46f
Rvcm_out1 vcm_out0 vcm_out1 63
Cvcm_out1 vcm_out1 vss1 46f
Rvcm_out2 vcm_out1 vcm_out2 63
Cvcm_out2 vcm_out2 vss2 46f
Rvcm_out3 vcm_out2 vcm_out3 63
Cvcm_out3 vcm_out3 vss3 46f
Rvcm_out4 vcm_out3 vcm_out4 63
Cvcm_out4 vcm_out4 vss4 46f

* Load each channel's reference pair over its distance from the bias cell
Rigm1 igm1 igm1_ch 63
Cigm1 igm1_ch vss1 46f
Riz1 iz1 iz1_ch 63
Ciz1 iz1_ch vss1 46f
Rigm2 igm2 igm2_ch 126
Cigm2 igm2_ch vss2 92f
Riz2 iz2 iz2_ch 126
Ciz2 iz2_ch vss2 92f
Rigm3 igm3 igm3_ch 189
Cigm3 igm3_ch vss3 138f
Riz3 iz3 iz3_ch 189
Ciz3 iz3_ch vss3 138f
Rigm4 igm4 igm4_ch 252
Cigm4 igm4_ch vss4 184f
Riz4 iz4 iz4_ch 252
Ciz4 iz4_ch vss4 184f
.ends column
