cell: -3 dB bandwidth of one gain cell at the gain of x = 1
* --------------------------------------------------------------------------
* cell.sp   Bandwidth of one gain cell at full gain
* --------------------------------------------------------------------------

.include netlist/bias.spice
.include netlist/cm_slow.spice

* supply, reference and cascode gate
vdd   vdd   0 {vdd}
vref  vref  0 1.00
vg    vgain 0 1.00

* bias and slow common-mode loop, as each stage has them
xbias vdd 0 vref vcm vbn vbp bias
xcms  vdd 0 vbn vcm mid slw cm_slow

* 200 ohm differential source at vcm
ecm   cm    0   vcm 0 1
vsp   sp    cm  dc 0 ac 0.5
vsn   cm    sn  dc 0 ac 0.5
rsp   sp    inp 100
rsn   sn    inn 100

* cell and its share of the output load, one of four stage 3 units
xdut  vdd 0 vbn inp inn outp outn vgain vcm mid slw gain_cell
clp   outp  0 0.125p
cln   outn  0 0.125p

.control
* The target is the replica's V_b/V_a at x = 1, 150 mV over 31 mV (doogain
* datasheet, section 4.3). The gain rises with vgain, so a bisection between
* a cut-off cascode and the supply finds it.
let target = 150 / 31
let bounds = vector(2)
let gains  = vector(2)
let state  = vector(4)
let bounds[0] = 0.3
let bounds[1] = 1.98

* bracket
alter vg dc = bounds[0]
ac lin 1 5e6 5e6
let gains[0] = mag(v(outp) - v(outn))
destroy all
op
let bounds[1] = v(vdd)
destroy all
alter vg dc = bounds[1]
ac lin 1 5e6 5e6
let gains[1] = mag(v(outp) - v(outn))
destroy all

* bisection
let state[2] = 0
if gains[0] < target
  if gains[1] > target
    let state[2] = 1
  end
end
let k = 0
while k < 30
  let state[0] = (bounds[0] + bounds[1]) / 2
  alter vg dc = state[0]
  ac lin 1 5e6 5e6
  let state[1] = mag(v(outp) - v(outn))
  destroy all
  if state[1] < target
    let bounds[0] = state[0]
  else
    let bounds[1] = state[0]
  end
  let k = k + 1
end

* gain found and its -3 dB point
let state[0] = (bounds[0] + bounds[1]) / 2
alter vg dc = state[0]
ac lin 1 5e6 5e6
let state[1] = mag(v(outp) - v(outn))
destroy all
if abs(state[1] / target - 1) > 1e-3
  let state[2] = 0
end
op
let state[3] = 1e6 * abs(v(outp) - v(outn)) / state[1]
destroy all
ac dec 100 1e6 5e9
let response = db(v(outp) - v(outn))
let level = db(state[1]) - 3
meas ac f3db when response = $&level fall = 1
let vgain_v = state[0]
let gain_db = db(state[1])
let bandwidth_mhz = 1e-6 * f3db
let offset_uv = state[3]
if state[2] = 1
  echo "vgain_v = $&vgain_v"
  echo "gain_db = $&gain_db"
  echo "bandwidth_mhz = $&bandwidth_mhz"
  echo "offset_uv = $&offset_uv"
else
  echo "cell: no vgain gives V_b/V_a at x = 1, no bandwidth"
end
.endc
.end
