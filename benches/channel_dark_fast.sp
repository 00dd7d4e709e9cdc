* gophase dark offset, fast range
.param mc_mm_switch=1
.include dark_fast.inc
.end
