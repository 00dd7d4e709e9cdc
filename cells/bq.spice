* Fleischer-Laker E-circuit biquad
.include bq_array.spice
.subckt bq vdd vss inp inn outp outn ib1 ib2 vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a p2ab

* integrators
* C_d and C_b tie each OTA's n input to its p output and its p input to its n output, so charge
* drawn from x1p or x2p raises the n output. Each period, in differential voltages, v1 changes by
* (C_c vo + C_e dvo - C_g vin)/C_d and vo by -C_a v1/C_b, and the DC gain is +C_g/C_c.
Xota1 vdd vss x1p x1n v1p v1n ib1 vcm_out p1 p1b p2 p2b bq_ota
Xota2 vdd vss x2p x2n outp outn ib2 vcm_out p1 p1b p2 p2b bq_ota

* capacitors and switches, drawn as one cell
Xarray vdd vss inp inn x1p x1n v1p v1n x2p x2n outp outn vcm_in vcm_out p1 p1b p2 p2b p1a p1ab p2a
+ p2ab bq_array

* links from the array to the OTAs, about 60 um of metal each
Cw1 x1p vss 6f
Cw2 x1n vss 6f
Cw3 x2p vss 6f
Cw4 x2n vss 6f
Cw5 v1p vss 6f
Cw6 v1n vss 6f
Cw7 outp vss 6f
Cw8 outn vss 6f
* phase lines, about 250 um each along both OTAs beyond the array
Cw15 p1 vss 25f
Cw16 p1b vss 25f
Cw17 p2 vss 25f
Cw18 p2b vss 25f
Cw19 p1a vss 25f
Cw20 p1ab vss 25f
Cw21 p2a vss 25f
Cw22 p2ab vss 25f
.ends bq
