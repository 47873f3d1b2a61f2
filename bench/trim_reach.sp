* doogain full-scale reach of the two replica trims at 5 MHz

.include bench/chain.inc

* ----------------------------------------------------------------------------
* servo clamps
* ----------------------------------------------------------------------------

* A second servo with its own bias, its replica outputs forced 5 mV apart
* either way, so that its output rests on each clamp in turn.
xbiasc vdd 0 vref vcmc vbnc vbpc bias
xservc vdd 0 vbnc vbpc vcmc vcmc vcmc vcmc vcmc crinp crinn croutp croutn vgainc servo
ecrn   croutn 0 vcmc 0 1
vcrp   croutp croutn dc 5m

.control
* every vector made before the first analysis, so that it stays in the
* const plot
let gains   = vector(5)
let vgains  = vector(5)
let codes   = vector(10)
let ends    = vector(5)
let clamps  = vector(2)
let rooms   = vector(10)
let margins = vector(3)
let k = 0

op
let clamps[0] = v(vgainc)
alter vcrp dc = -5m
op
let clamps[1] = v(vgainc)
print clamps

* centre and both ends of the output trim at x = 0, centre and low end of
* the input trim at x = 1, whose upward move meets the upper clamp first
let codes[0] = 512
let codes[1] = 512
let codes[2] = 512
let codes[3] = 0
let codes[4] = 512
let codes[5] = 1023
let codes[6] = 512
let codes[7] = 512
let codes[8] = 0
let codes[9] = 512
let ends[0] = 0
let ends[1] = 0
let ends[2] = 0
let ends[3] = 1
let ends[4] = 1
let k = 0
while k < 5
  let now_in  = codes[2 * k]
  let now_out = codes[2 * k + 1]
  let now_x   = ends[k]
  alterparam trim_in  = $&now_in
  alterparam trim_out = $&now_out
  reset
  alter vctrl dc = $&now_x
  op
  let vgains[k] = v(xdut.vgain)
  ac lin 1 5e6 5e6
  let gains[k] = db(v(outp) - v(outn))
  let k = k + 1
end

* room to either clamp at every point read
let k = 0
while k < 5
  let rooms[2 * k]     = vgains[k] - vecmin(clamps)
  let rooms[2 * k + 1] = vecmax(clamps) - vgains[k]
  let k = k + 1
end
setplot new
let clamp_low_v   = vecmin(const.clamps)
let clamp_high_v  = vecmax(const.clamps)
let clamp_room_mv = 1e3 * vecmin(const.rooms)
let out_down_db   = const.gains[0] - const.gains[1]
let out_up_db     = const.gains[2] - const.gains[0]
let in_down_db    = const.gains[3] - const.gains[4]
echo "clamp_low_v = $&clamp_low_v"
echo "clamp_high_v = $&clamp_high_v"
echo "clamp_room_mv = $&clamp_room_mv"
echo "out_down_db = $&out_down_db"
echo "out_up_db = $&out_up_db"
echo "in_down_db = $&in_down_db"
print const.vgains

* margins over the need, 4 sigma of the untrimmed spread at each end
* A move that ends within 50 mV of a clamp comes from a chain that is
* switched off or saturated, so no margin is printed and the row fails.
let margins = vector(3)
let margins[0] = out_down_db - 16.4
let margins[1] = out_up_db - 16.4
let margins[2] = in_down_db - 24.0
let margin_db = vecmin(margins)
if clamp_room_mv >= 50
  echo "margin_db = $&margin_db"
else
  echo "trim_reach: vgain within 50 mV of a servo clamp, no margin"
end
.endc
.end
