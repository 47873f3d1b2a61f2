doogain output offset at 40 dB with the offset loop closed

.include netlist/expgen.spice
.include netlist/doogain.spice

* supply and references
vdd   vdd   0 {vdd}
vref  vref  0 1.0
vctrl vctrl 0 0.5

* 200 ohm differential source at vcm
ecm   cm    0 vcm 0 1
vsp   sp    cm  dc 0 ac 0.5 sin(0 0 5e6)
vsn   cm    sn  dc 0 ac 0.5 sin(0 0 5e6)
rsp   sp    inp 100
rsn   sn    inn 100

* device and output loads
xdut  vdd 0 inp inn outp outn vctrl vref vcm doogain
clp   outp  0 0.5p
cln   outn  0 0.5p

.control
alter vctrl dc = 1.0

* no driver offset
op
let vos_mv = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"

* driver offset of +10 mV and -10 mV
alter vsp dc = 5m
alter vsn dc = 5m
op
let vos_plus_mv = 1000 * (v(outp) - v(outn))
echo "vos_plus_mv = $&vos_plus_mv"
* back through zero, because a step of 20 mV at the input can leave the
* operating point to the transient fallback
alter vsp dc = 0
alter vsn dc = 0
op
alter vsp dc = -5m
alter vsn dc = -5m
op
let vos_minus_mv = 1000 * (v(outp) - v(outn))
echo "vos_minus_mv = $&vos_minus_mv"
.endc
.end
