* gophase channel
.subckt channel vdd vss pd pdd ref clk speed outp outn igm iz vocm_tia vcm_in vcm_out

* block currents from the references
Xcb vdd vss speed igm iz ib_tia ib_ota1 ib_ota2 iz_mix chbias

* front end
Xtia vdd vss pd pdd tia_p tia_n ib_tia vocm_tia tia
Xmix vdd vss tia_p tia_n ref mix_p mix_n iz_mix mixer

* filter and its clock
Xck vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab clkgen
Xbq vdd vss mix_p mix_n outp outn ib_ota1 ib_ota2 vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a p2ab bq

* wire loads between blocks
Cw1 tia_p vss 10f
Cw2 tia_n vss 10f
Cw3 mix_p vss 20f
Cw4 mix_n vss 20f
Cw5 ib_tia vss 10f
Cw6 ib_ota1 vss 10f
Cw7 ib_ota2 vss 10f
Cw8 iz_mix vss 10f
.ends channel
