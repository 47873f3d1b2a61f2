doogain gain law at 5 MHz

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames

* nine control points
let xs    = vector(9) / 8
let gains = vector(9)
let k = 0
while k < 9
  alter vctrl dc = xs[k]
  ac lin 1 5e6 5e6
  let gains[k] = db(v(outp) - v(outn))
  let k = k + 1
end

setplot new
let x       = const.xs
let gain_db = const.gains
setscale x
wrdata law.dat gain_db
.endc
.end
