doogain gain drift over temperature

.include bench/chain.inc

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
