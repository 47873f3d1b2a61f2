doogain gain drift over temperature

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

* nine control points at -40, 27 and 85 C
* Temperature is the outer loop, so every operating point starts from a
* neighbour at the same temperature.
let xs    = vector(9) / 8
let cold  = vector(9)
let room  = vector(9)
let hot   = vector(9)

option temp = -40
let k = 0
while k < 9
  alter vctrl dc = xs[k]
  ac lin 1 5e6 5e6
  let cold[k] = db(v(outp) - v(outn))
  let k = k + 1
end

option temp = 27
let k = 0
while k < 9
  alter vctrl dc = xs[k]
  ac lin 1 5e6 5e6
  let room[k] = db(v(outp) - v(outn))
  let k = k + 1
end

option temp = 85
let k = 0
while k < 9
  alter vctrl dc = xs[k]
  ac lin 1 5e6 5e6
  let hot[k] = db(v(outp) - v(outn))
  let k = k + 1
end

setplot new
let x            = const.xs
let gain_cold_db = const.cold
let gain_room_db = const.room
let gain_hot_db  = const.hot
setscale x
wrdata drift.dat gain_cold_db gain_room_db gain_hot_db
.endc
.end
