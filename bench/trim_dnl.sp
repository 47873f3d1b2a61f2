doogain largest one-code step of the replica trims, DAC steps at every code

.include bench/chain.inc

* ----------------------------------------------------------------------------
* DAC copies
* ----------------------------------------------------------------------------

* Both trim DACs again, fed with the nominal reference currents of the top
* level and their outputs held at vcm, so that every code can be read from
* a DC sweep. The chain above gives the dB that one code is worth.
iref_in   dnl_in_ref   0 1.536u
irefu_in  dnl_in_refu  0 1.536u
iref_out  dnl_out_ref  0 3.072u
irefu_out dnl_out_refu 0 6.144u
ehold     dnl_hold     0 vcm 0 1
vinp      dnl_inp  dnl_hold 0
vinn      dnl_inn  dnl_hold 0
voutp     dnl_outp dnl_hold 0
voutn     dnl_outn dnl_hold 0
xdnlin    vdd 0 dnl_in_ref dnl_in_refu dnl_inp dnl_inn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 trim_dac
xdnlout   vdd 0 dnl_out_ref dnl_out_refu dnl_outp dnl_outn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 trim_dac

* code pins from one swept source, 0 V or vdd
vcode code 0 dc 0
bc0 c0 0 v = {vdd} * (floor((v(code) + 0.5) / 1)   - 2 * floor((v(code) + 0.5) / 2))
bc1 c1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)   - 2 * floor((v(code) + 0.5) / 4))
bc2 c2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)   - 2 * floor((v(code) + 0.5) / 8))
bc3 c3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)   - 2 * floor((v(code) + 0.5) / 16))
bc4 c4 0 v = {vdd} * (floor((v(code) + 0.5) / 16)  - 2 * floor((v(code) + 0.5) / 32))
bc5 c5 0 v = {vdd} * (floor((v(code) + 0.5) / 32)  - 2 * floor((v(code) + 0.5) / 64))
bc6 c6 0 v = {vdd} * (floor((v(code) + 0.5) / 64)  - 2 * floor((v(code) + 0.5) / 128))
bc7 c7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bc8 c8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
bc9 c9 0 v = {vdd} * (floor((v(code) + 0.5) / 512) - 2 * floor((v(code) + 0.5) / 1024))

.control
set wr_singlescale
set wr_vecnames

* chain gain 32 codes either side of the centre, the input trim at x = 1
* and the output trim at x = 0, where each acts most
let points   = vector(3) * 32 + 480
let gain_in  = vector(3)
let gain_out = vector(3)
let k = 0
while k < 3
  let now_code = points[k]
  alterparam trim_in  = $&now_code
  alterparam trim_out = 512
  reset
  alter vctrl dc = 1
  ac lin 1 5e6 5e6
  let gain_in[k] = db(v(outp) - v(outn))
  alterparam trim_in  = 512
  alterparam trim_out = $&now_code
  reset
  alter vctrl dc = 0
  ac lin 1 5e6 5e6
  let gain_out[k] = db(v(outp) - v(outn))
  let k = k + 1
end

* every code of both DAC copies
alterparam trim_in  = 512
alterparam trim_out = 512
reset
dc vcode 0 1023 1
let in_diff  = i(vinp) - i(vinn)
let out_diff = i(voutp) - i(voutn)
wrdata trim_dnl.dat in_diff out_diff

setplot new
let code    = const.points
let in_db   = const.gain_in
let out_db  = const.gain_out
setscale code
wrdata trim_dnl_gain.dat in_db out_db
.endc
.end
