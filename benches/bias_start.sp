* bias start-up from a supply ramp
.include bias_blocks.inc
.include bias_start.inc
.end
