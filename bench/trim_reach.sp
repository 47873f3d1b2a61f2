* doogain full-scale reach and centre step of the two replica trims at 5 MHz

.include bench/chain.inc

.control
let gains = vector(9)
let codes = vector(18)
let ends  = vector(9)

* centre, output trim at both ends, input trim at its low end, then one
* code either side of the centre for each trim at the end where it acts most
let codes[0]  = 512
let codes[1]  = 512
let codes[2]  = 512
let codes[3]  = 0
let codes[4]  = 512
let codes[5]  = 1023
let codes[6]  = 0
let codes[7]  = 512
let codes[8]  = 512
let codes[9]  = 512
let codes[10] = 511
let codes[11] = 512
let codes[12] = 513
let codes[13] = 512
let codes[14] = 512
let codes[15] = 511
let codes[16] = 512
let codes[17] = 513
let ends[0] = 0
let ends[1] = 0
let ends[2] = 0
let ends[3] = 1
let ends[4] = 1
let ends[5] = 1
let ends[6] = 1
let ends[7] = 0
let ends[8] = 0
let k = 0
while k < 9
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

* largest single-code step about the centre, the mid-code carry included
let steps = vector(4)
let steps[0] = abs(gains[4] - gains[5])
let steps[1] = abs(gains[6] - gains[4])
let steps[2] = abs(gains[0] - gains[7])
let steps[3] = abs(gains[8] - gains[0])
let in_step_db  = vecmax(steps[0,1])
let out_step_db = vecmax(steps[2,3])
let step_db     = vecmax(steps)
echo "out_down_db = $&out_down_db"
echo "out_up_db = $&out_up_db"
echo "in_down_db = $&in_down_db"
echo "margin_db = $&margin_db"
echo "in_step_db = $&in_step_db"
echo "out_step_db = $&out_step_db"
echo "step_db = $&step_db"
let in_step_down_db  = steps[0]
let in_step_up_db    = steps[1]
let out_step_down_db = steps[2]
let out_step_up_db   = steps[3]
echo "in_step_down_db = $&in_step_down_db"
echo "in_step_up_db = $&in_step_up_db"
echo "out_step_down_db = $&out_step_down_db"
echo "out_step_up_db = $&out_step_up_db"
.endc
.end
