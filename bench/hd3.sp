doogain third harmonic at 300 mVppd out and 20 dB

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
set wr_singlescale
set wr_vecnames

* input amplitude for 300 mVppd out at x = 1/2
alter vctrl dc = 0.5
ac lin 1 5e6 5e6
let amplitude = 0.075 / mag(v(outp) - v(outn))
alter @vsp[sin] = [ 0 $&amplitude 5e6 ]
alter @vsn[sin] = [ 0 $&amplitude 5e6 ]

* five periods after 0.4 us
tran 1n 1.4u 0.4u 1n
linearize
let vout = v(outp) - v(outn)
let vin  = v(sp) - v(sn)
wrdata hd3.dat vout vin
.endc
.end
