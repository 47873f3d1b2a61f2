doogain output offset at 40 dB with the offset loop closed

.include netlist/expgen.spice
.include netlist/doogain.spice

* supply and references
vdd   vdd   0 {vdd}
vref  vref  0 1.0
vctrl vctrl 0 1.0

* 200 ohm differential source at vcm
* Driver offset of +10 mV from 1 us and -10 mV from 81 us, 1 us edges
ecm   cm    0 vcm 0 1
vsp   sp    cm  pwl(0 0 1u 0 2u 5m 81u 5m 82u -5m)
vsn   cm    sn  pwl(0 0 1u 0 2u 5m 81u 5m 82u -5m)
rsp   sp    inp 100
rsn   sn    inn 100

* device and output loads
.include bench/trim_codes.inc
xdut  vdd 0 inp inn outp outn vctrl vref vcm
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9
+ to0 to1 to2 to3 to4 to5 to6 to7 to8 to9
+ doogain
clp   outp  0 0.5p
cln   outn  0 0.5p

.control

* no driver offset
op
let vos_mv = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"

* driver offset of both signs, from a settled transient
* An operating point with the driver offset applied can fail to converge in
* some mismatch samples and fall back to an unsettled transient one, so the
* loop is left to settle for 79 us after each step instead.
tran 50n 161u
let vos = 1000 * (v(outp) - v(outn))
meas tran vos_plus_mv  avg vos from=79u  to=81u
meas tran vos_minus_mv avg vos from=159u to=161u
.endc
.end
