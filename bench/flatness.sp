doogain passband flatness from 1 MHz to 20 MHz

.include bench/chain.inc

.control
let ripples = vector(3)
let k = 0

* x = 0, 1/2 and 1
while k < 3
  alter vctrl dc = k / 2
  ac dec 40 1e6 20e6
  let mag_db = db(v(outp) - v(outn))
  let ripples[k] = vecmax(mag_db) - vecmin(mag_db)
  destroy
  let k = k + 1
end

let ripple_x0_db   = ripples[0]
let ripple_half_db = ripples[1]
let ripple_x1_db   = ripples[2]
let ripple_db      = vecmax(ripples)
echo "ripple_x0_db = $&ripple_x0_db"
echo "ripple_half_db = $&ripple_half_db"
echo "ripple_x1_db = $&ripple_x1_db"
echo "ripple_db = $&ripple_db"
.endc
.end
