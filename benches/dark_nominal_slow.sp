* gophase dark output without mismatch, slow range
.include dark_slow.inc
.end
