* behavioural bias cell whose currents reach 10 uA a known time after the ramp
.param tlate=5u level=1 iz=10u
.subckt bias_blocks vdd vss speed ib_tia ib_ota1 ib_ota2 iz_mix vocm_tia vcm_in vcm_out
Bt vdd ib_tia I = level*10u*(time > tramp + tlate ? 1 : 0.5)
Bo1 vdd ib_ota1 I = level*10u*(time > tramp + tlate ? 1 : 0.5)
Bo2 vdd ib_ota2 I = level*10u*(time > tramp + tlate ? 1 : 0.5)
Bz vdd iz_mix I = iz*(time > tramp + tlate ? 1 : 0.5)
Ro vocm_tia vss 1meg
Ri vcm_in vss 1meg
Rc vcm_out vss 1meg
.ends bias_blocks
* stand-in for the kit's NMOS diode loads, about 0.5 V at 10 uA
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
R1 d s 50k
.ends sky130_fd_pr__nfet_01v8
