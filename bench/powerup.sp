doogain tone gain after a supply ramp

.include netlist/expgen.spice
.include netlist/doogain.spice

* supply and references ramp together over 10 us
vdd   vdd   0 pwl(0 0 10u {vdd})
vref  vref  0 pwl(0 0 10u 1.0)
vctrl vctrl 0 pwl(0 0 10u 0.5)

* 200 ohm differential source at vcm, 30 mVppd at 5 MHz
ecm   cm    0 vcm 0 1
vsp   sp    cm  dc 0 sin(0 7.5m 5e6)
vsn   cm    sn  dc 0 sin(0 7.5m 5e6)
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
set wr_singlescale
set wr_vecnames

* every loop settled by 79 us, five periods kept
tran 1n 80u 79u 2n uic
linearize
let vout = v(outp) - v(outn)
let vin  = v(sp) - v(sn)
wrdata powerup.dat vout vin
.endc
.end
