* behavioural front end with known parameters, for the model extraction checks
* TIA: R_f 40 kohm, k2 -4000 /A, pole 2 MHz. Mixer: gain 1.05, k3 -0.1 /V^2, 35 kohm across its
* outputs with 65 pF (70.0 kHz). The clocked C_g stand-in draws v/600 kohm while p1 is high, so
* its mean load is 1.2 Mohm, the loaded gain 1.2/1.235 of the static one and the loaded pole 72.0 kHz.
.param rf0=40k k2=-4000 ftia=2meg gmix=1.05 k3mix=-0.1 ro=17.5k cl=65p rload=600k

.model nstand nmos level=1 vto=0.4 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 as=0 ad=0 ps=0 pd=0
M1 d g s b nstand w={w*nf*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8

.subckt bias_blocks vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out
Iot vdd ib_tia 10u
Io1 vdd ib_ota1 10u
Io2 vdd ib_ota2 10u
Iz vdd iz_mix 10u
Rz iz_mix vss 50k
Rt ib_tia vss 50k
Vt vocm_tia vss 1.0
Vi vcm_in vss 0.55
Vo vcm_out vss 0.9
.ends bias_blocks

.subckt tia vdd vss pd pdd outp outn ib vocm
Vh h pd DC 0
Eh h vss vocm vss 1
Bt t vss V = rf0*(i(Vh) + k2*i(Vh)*i(Vh))
Rt t tp 1k
Ct tp vss {1/(6.283185307*1k*ftia)}
Eop outp vocm tp vss 0.5
Eon outn vocm tp vss -0.5
Rdd pdd vss 1meg
.ends tia

.subckt mixer vdd vss inp inn ref outp outn iz
Vcm cm vss 1.45
Bp cm outp I = (v(ref) > 0.9 ? 1 : -1)*gmix*v(inp,inn)*(1 + k3mix*v(inp,inn)^2)/(2*ro)
Bn outn cm I = (v(ref) > 0.9 ? 1 : -1)*gmix*v(inp,inn)*(1 + k3mix*v(inp,inn)^2)/(2*ro)
Rp outp cm {ro}
Rn outn cm {ro}
Cl outp outn {cl}
.ends mixer

.subckt clkgen vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab
Ep1 p1 vss clk vss 1
Ep2 p2 vss vdd clk 1
Rp1b p1b vss 1meg
Rp2b p2b vss 1meg
Rp1a p1a vss 1meg
Rp1ab p1ab vss 1meg
Rp2a p2a vss 1meg
Rp2ab p2ab vss 1meg
.ends clkgen

.subckt bq_gin inp inn x1p x1n vcm_in p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss
Bl inp inn I = v(inp,inn)/rload*(v(p1) > 0.9 ? 1 : 0)
.ends bq_gin
