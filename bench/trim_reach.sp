* doogain full-scale reach of the two replica trims at 5 MHz

.include bench/chain.inc

.control
let gains = vector(5)
let codes = vector(10)
let ends  = vector(5)

* centre, output trim at both ends, input trim at its low end
let codes[0] = 256
let codes[1] = 256
let codes[2] = 256
let codes[3] = 0
let codes[4] = 256
let codes[5] = 511
let codes[6] = 0
let codes[7] = 256
let codes[8] = 256
let codes[9] = 256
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
  ac lin 1 5e6 5e6
  let gains[k] = db(v(outp) - v(outn))
  let k = k + 1
end

* margins over the need, 4 sigma of the untrimmed spread at each end
let out_down_db = gains[0] - gains[1]
let out_up_db   = gains[2] - gains[0]
let in_down_db  = gains[4] - gains[3]
let margins = vector(3)
let margins[0] = out_down_db - 16.4
let margins[1] = out_up_db - 16.4
let margins[2] = in_down_db - 24.0
let margin_db = vecmin(margins)
echo "out_down_db = $&out_down_db"
echo "out_up_db = $&out_up_db"
echo "in_down_db = $&in_down_db"
echo "margin_db = $&margin_db"
.endc
.end
