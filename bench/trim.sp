* doogain gain law after the replica trim search

.param trim_drift = 0
.include bench/trim.inc
.end
