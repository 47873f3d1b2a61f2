doogain vcm pin under 10 uA either way at x = 1

.include bench/chain.inc

* pin load
cpin  vcm 0 20p
iload vcm 0 dc 0

.control

* open pin
alter vctrl dc = 1.0
op
let vcm_open_v = v(vcm)
echo "vcm_open_v = $&vcm_open_v"

* 10 uA sourced by the pin
alter iload dc = 10u
op
let vcm_source_v = v(vcm)
echo "vcm_source_v = $&vcm_source_v"

* 10 uA sunk by the pin
alter iload dc = -10u
op
let vcm_sink_v = v(vcm)
echo "vcm_sink_v = $&vcm_sink_v"

let shift_mv = 1000 * abs(vcm_sink_v - op2.vcm_source_v)
echo "shift_mv = $&shift_mv"
.endc
.end
