* gophase demodulation channel
.subckt gophase vdd vss pd pdd ref clk speed outp outn

* bias and references
* Only the first pair of references is used, and the other sinks are tied off.
Xbias vdd vss vocm_tia vcm_in vcm_out igm iz vss vss vss vss vss vss bias

* the channel
Xch vdd vss pd pdd ref clk speed outp outn igm iz vocm_tia vcm_in vcm_out channel

* wire loads of the references
Cw1 igm vss 5f
Cw2 iz vss 5f
.ends gophase
