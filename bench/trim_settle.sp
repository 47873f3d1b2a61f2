doogain tone gain of a trimmed part after a supply ramp, against its settled gain

.include netlist/expgen.spice
.include netlist/doogain.spice

* code pair found at test, 1 for input 287 and output 187, 2 for input 774
* and output 619
.param pair = 1
vpair pair 0 dc {pair}

* Supply and references ramp together over 10 us. The dc values hold only
* for the settled operating point, the ramp drives the transient.
vdd   vdd   0 dc {vdd} pwl(0 0 10u {vdd})
vref  vref  0 dc 1.0   pwl(0 0 10u 1.0)
vctrl vctrl 0 dc 0.5   pwl(0 0 10u 0.5)

* 200 ohm differential source at vcm, 1 mVppd at 5 MHz
* The tone is a thirtieth of the powerup bench's, because pair 2 sets 36 dB
* at mid control at tt and 41 dB at ss_cold, where 4 mVppd gave -42 dBc of
* HD3 and compressed the tone by about 0.2 dB against the settled ac gain.
ecm   cm    0 vcm 0 1
vsp   sp    cm  dc 0 ac 0.5 sin(0 0.25m 5e6)
vsn   cm    sn  dc 0 ac 0.5 sin(0 0.25m 5e6)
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

let chosen = @vpair[dc]
let now_in  = 287
let now_out = 187
if chosen > 1.5
  let now_in  = 774
  let now_out = 619
end
alterparam trim_in  = $&now_in
alterparam trim_out = $&now_out
reset

* settled gain at the same codes
op
ac lin 1 5e6 5e6
let steady_db = db(v(outp) - v(outn))
wrdata trim_settle_ac.dat steady_db

* tone read where the powerup bench reads it, five periods at 79 us
tran 1n 80u 79u 2n uic
linearize
let vout = v(outp) - v(outn)
let vin  = v(sp) - v(sn)
wrdata trim_settle.dat vout vin
.endc
.end
