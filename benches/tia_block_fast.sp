* TIA loop stability and transfer, fast range, the TIA alone
* The bias cell gives 9.98 uA and 0.970 V at tt in the fast range.
.param ibias=10u vocm_tia=0.97 speed=1
.include ../cells/tia.spice
.include tia_bias_ideal.inc
.include tia_loops.inc
.end
