* gophase dark output without mismatch, fast range
.include dark_fast.inc
.end
