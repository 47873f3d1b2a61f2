doogain ratio divider output against its input
* --------------------------------------------------------------------------
* divider_ratio.sp   Ratio error of the generator's current divider
* --------------------------------------------------------------------------

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames

* nine control points
let xs       = vector(9) / 8
let inputs   = vector(9)
let splits   = vector(9)
let outputs  = vector(9)
let errors   = vector(9)
let currents = vector(9)
let k = 0
while k < 9
  alter vctrl dc = xs[k]
  op

  * input I_ctrl/I_ref at the two followers
  let ictrl = @m.xdut.xgen.xfc.msky130_fd_pr__nfet_01v8[id]
  let iref  = @m.xdut.xgen.xfr.msky130_fd_pr__nfet_01v8[id]

  * pair 1 split, pair 2 output I_x/(I_x + I_p) and m I_P at its diode
  let i1 = @m.xdut.xgen.xd1.msky130_fd_pr__nfet_01v8[id]
  let i2 = @m.xdut.xgen.xd2.msky130_fd_pr__nfet_01v8[id]
  let ix = @m.xdut.xgen.xd3a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xgen.xd3b.msky130_fd_pr__nfet_01v8[id]
  +      + @m.xdut.xgen.xd3c.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xgen.xd3d.msky130_fd_pr__nfet_01v8[id]
  let ip = @m.xdut.xgen.xd4a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xgen.xd4b.msky130_fd_pr__nfet_01v8[id]
  +      + @m.xdut.xgen.xd4c.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xgen.xd4d.msky130_fd_pr__nfet_01v8[id]
  let imp = @m.xdut.xgen.xmn0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xgen.xmn1.msky130_fd_pr__nfet_01v8[id]
  +       + @m.xdut.xgen.xmn2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xgen.xmn3.msky130_fd_pr__nfet_01v8[id]

  * errors in percent of full scale
  let inputs[k]   = ictrl / iref
  let splits[k]   = i1 / (i1 + i2)
  let outputs[k]  = ix / (ix + ip)
  let errors[k]   = outputs[k] - inputs[k]
  let currents[k] = ix / imp - inputs[k]
  let error_pct   = 100 * errors[k]
  let current_pct = 100 * currents[k]
  let split_pct   = 100 * (splits[k] - inputs[k])
  echo "error_pct_$&k = $&error_pct"
  echo "current_pct_$&k = $&current_pct"
  echo "split_pct_$&k = $&split_pct"
  let k = k + 1
end

* largest errors
let worst = 100 * vecmax(abs(errors))
let worst_current = 100 * vecmax(abs(currents))
echo "error_max_pct = $&worst"
echo "current_max_pct = $&worst_current"

setplot new
let x       = const.xs
let input   = const.inputs
let split   = const.splits
let output  = const.outputs
let error   = const.errors
let current = const.currents
setscale x
wrdata divider_ratio.dat input split output error current
.endc
.end
