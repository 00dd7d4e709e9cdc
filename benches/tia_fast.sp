* TIA loop stability and transfer, fast range
.include bias_blocks.inc
.param speed=1
.include tia_loops.inc
.end
