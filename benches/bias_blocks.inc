* block currents for the block benches

* Join the bias cell to one channel's mirrors, with the block current outputs as ports
* Only the first pair of references is used, and the other sinks are tied off.
.subckt bias_blocks vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out
Xbias vdd vss vocm_tia vcm_in vcm_out igm iz vss vss vss vss vss vss bias
Xcb vdd vss speed igm iz ib_tia ib_ota1 ib_ota2 iz_mix chbias
Cw1 igm vss 5f
Cw2 iz vss 5f
.ends bias_blocks
