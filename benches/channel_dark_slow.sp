* gophase dark offset, slow range
.param mc_mm_switch=1
.include dark_slow.inc
.end
