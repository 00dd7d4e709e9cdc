* TIA input-referred current noise
.include bias_blocks.inc
.include tia_noise.inc
.end
