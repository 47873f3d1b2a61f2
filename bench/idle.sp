doogain supply current with no signal

.include bench/chain.inc

.control
tran 5n 3u
meas tran idd_a avg i(vdd) from=2u to=3u
let idd_ma = -1000 * idd_a
echo "idd_ma = $&idd_ma"
.endc
.end
