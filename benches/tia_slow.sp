* TIA loop stability and transfer, slow range
.include ../cells/tia.spice
.include bias_blocks.inc
.param speed=0
.include tia_bias.inc
.include tia_loops.inc
.end
