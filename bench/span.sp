doogain dB-linear span with vctrl past vref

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

* x from 0 to 1.25 in steps of 1/8
let xs    = vector(11) / 8
let gains = vector(11)
let k = 0
while k < 11
  alter vctrl dc = xs[k]
  ac lin 1 5e6 5e6
  let gains[k] = db(v(outp) - v(outn))
  let k = k + 1
end

setplot new
let x       = const.xs
let gain_db = const.gains
setscale x
wrdata span.dat gain_db
.endc
.end
