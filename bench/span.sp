doogain dB-linear span with vctrl past vref

.include bench/chain.inc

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
