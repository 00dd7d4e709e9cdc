* TIA loop stability and transfer, fast range
.param speed=1
.include tia_loops.inc
.end
