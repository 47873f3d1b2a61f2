* doogain trimmed gain over temperature and supply

.param trim_drift = 1
.include bench/trim.inc
.end
