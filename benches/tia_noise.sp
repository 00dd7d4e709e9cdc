* TIA input-referred current noise
.include ../cells/tia.spice
.include bias_blocks.inc
.include tia_noise.inc
.end
