* TIA loop stability and transfer, slow range
.param speed=0
.include tia_loops.inc
.end
