* TIA loop stability and transfer, bias cut by four
.param ibias=2.5u
.include tia_loops.inc
.end
