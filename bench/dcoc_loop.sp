dcoc loop gain
* --------------------------------------------------------------------------
* dcoc_loop.sp   Offset loop gain at 40 dB chain gain
* --------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vref vref 0 1.00
xbias vdd 0 vref vcm vbn vbp bias

* 200 ohm source at vcm
ecmp cmp  0 vcm 0 1
vsp  srcp cmp dc 0 ac 0
vsn  srcn cmp dc 0 ac 0
rsp  srcp inp 100
rsn  srcn inn 100

* gain control
* set by the search below for 40 dB at 5 MHz
vg vgain 0 1.195

* chain
x1  vdd 0 vbn inp inn o1p o1n vgain vcm m1 w1 gain_cell
xw1 vdd 0 vbn vcm m1 w1 cm_slow
x2a vdd 0 vbn o1p o1n o2p o2n vgain vcm m2 w2 gain_cell
x2b vdd 0 vbn o1p o1n o2p o2n vgain vcm m2 w2 gain_cell
xw2 vdd 0 vbn vcm m2 w2 cm_slow
x3a vdd 0 vbn o2p o2n outp outn vgain vcm m3 w3 gain_cell
x3b vdd 0 vbn o2p o2n outp outn vgain vcm m3 w3 gain_cell
x3c vdd 0 vbn o2p o2n outp outn vgain vcm m3 w3 gain_cell
x3d vdd 0 vbn o2p o2n outp outn vgain vcm m3 w3 gain_cell
xw3 vdd 0 vbn vcm m3 w3 cm_slow
clp outp 0 0.5p
cln outn 0 0.5p

* loop break
* the inductors close the loop at DC only, the capacitors carry the test signal
lbp outp senp 1e9
lbn outn senn 1e9
vtp tp 0 dc 0 ac 0
vtn tn 0 dc 0 ac 0
ctp tp senp 1
ctn tn senn 1

xdcoc vdd 0 vbn vbp vcm senp senn o1p o1n dcoc

.control
set wr_singlescale
set wr_vecnames

* vgain for 40 dB at 5 MHz
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
let low = 1.0
let high = 1.7
let step = 0
while step < 14
  let mid = (low + high) / 2
  alter vg dc = mid
  ac lin 1 5meg 5meg
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  if gain > 40
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let vgain_v = (low + high) / 2
alter vg dc = vgain_v
echo "vgain_v = $&vgain_v"

* operating point
op
let integrator_v = v(xdcoc.intp) - v(xdcoc.intn)
let stage1_cm_mv = 1000 * ((v(o1p) + v(o1n)) / 2 - v(vcm))
let out_offset_mv = 1000 * (v(outp) - v(outn))
echo "integrator_v = $&integrator_v"
echo "stage1_cm_mv = $&stage1_cm_mv"
echo "out_offset_mv = $&out_offset_mv"

* loop gain
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 10 1g
let loop = -(v(outp) - v(outn)) / (v(senp) - v(senn))
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata dcoc_loop.dat mag_db phase_deg
meas ac dc_gain_db find mag_db at=10
.endc

.end
