* TIA loop stability and transfer, full bias
.param ibias=10u
.include tia_loops.inc
.end
