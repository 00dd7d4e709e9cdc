* TIA loop stability and transfer, fast range
.include ../cells/tia.spice
.include bias_blocks.inc
.param speed=1
.include tia_bias.inc
.include tia_loops.inc
.end
