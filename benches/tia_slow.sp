* TIA loop stability and transfer, slow range
.include bias_blocks.inc
.param speed=0
.include tia_loops.inc
.end
