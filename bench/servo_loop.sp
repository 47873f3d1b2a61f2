servo_loop: replica servo loop gain and settled gain
* --------------------------------------------------------------------------
* servo_loop.sp   Replica servo loop gain at x = 0, 1/2 and 1
* --------------------------------------------------------------------------

.include netlist/expgen.spice

* supply, reference and control
vdd   vdd   0 {vdd}
vref  vref  0 1.00
vctrl vctrl 0 0

* bias, generator and servo
xbias  vdd 0 vref vcm vbn vbp bias
xgen   vdd 0 vctrl vref vbn vbp ia_src ia_snk ib_src1 ib_src2 itrim expgen
vtrim  itrim 0 0.6
xservo vdd 0 vbn vbp vcm ia_src ia_snk ib_src1 ib_src2 rep_inp rep_inn rep_outp rep_outn
+ vgain servo

* overload current for the output limit, off for the loop runs
ioverload ia_src ia_snk dc 0

* replica and loop break
* The loop is opened at the replica's vgain gate, which every feedback path
* crosses. A break at rep_outp alone leaves the path through rep_outn and
* the target node closed. The inductor keeps the DC point and the capacitor
* carries the test signal.
xrep   vdd 0 vbn rep_inp rep_inn rep_outp rep_outn vgain_rep vcm rep_mid rep_slw gain_cell
xwrep  vdd 0 vbn vcm rep_mid rep_slw cm_slow
lbreak vgain vgain_rep 1g
cinj   vgain_rep inject 1
vinj   inject 0 dc 0 ac 1

* A copy of the replica on the same inputs keeps its gate load on the servo
* side of the break.
xcopy  vdd 0 vbn rep_inp rep_inn copy_p copy_n vgain vcm copy_mid copy_slw gain_cell
xwcopy vdd 0 vbn vcm copy_mid copy_slw cm_slow

* signal-chain cells on vgain, inputs at vcm, each with its own slow
* common-mode integrator because each has its own outputs
* cell 1 carries a differential test signal for its own gain at 5 MHz
vsig1p sig1p vcm dc 0 ac 0.5
vsig1n sig1n vcm dc 0 ac -0.5
xload1 vdd 0 vbn sig1p sig1n load1_p load1_n vgain vcm load1_mid load1_slw gain_cell
xwload1 vdd 0 vbn vcm load1_mid load1_slw cm_slow
xload2 vdd 0 vbn vcm   vcm   load2_p load2_n vgain vcm load2_mid load2_slw gain_cell
xwload2 vdd 0 vbn vcm load2_mid load2_slw cm_slow
xload3 vdd 0 vbn vcm   vcm   load3_p load3_n vgain vcm load3_mid load3_slw gain_cell
xwload3 vdd 0 vbn vcm load3_mid load3_slw cm_slow
xload4 vdd 0 vbn vcm   vcm   load4_p load4_n vgain vcm load4_mid load4_slw gain_cell
xwload4 vdd 0 vbn vcm load4_mid load4_slw cm_slow
xload5 vdd 0 vbn vcm   vcm   load5_p load5_n vgain vcm load5_mid load5_slw gain_cell
xwload5 vdd 0 vbn vcm load5_mid load5_slw cm_slow
xload6 vdd 0 vbn vcm   vcm   load6_p load6_n vgain vcm load6_mid load6_slw gain_cell
xwload6 vdd 0 vbn vcm load6_mid load6_slw cm_slow
xload7 vdd 0 vbn vcm   vcm   load7_p load7_n vgain vcm load7_mid load7_slw gain_cell
xwload7 vdd 0 vbn vcm load7_mid load7_slw cm_slow

.control
set wr_singlescale
set wr_vecnames

foreach point 0 4 8
  let control = $point / 8
  alter vctrl = control

  * settled point, gain as the DC ratio that the servo holds
  op
  let vgain_now = v(vgain)
  let ratio = (v(rep_outp) - v(rep_outn)) / (v(rep_inp) - v(rep_inn))
  let gain_now = 60 * log10(ratio)
  echo "vgain_x$point = $&vgain_now"
  echo "gain_x{$point}_db = $&gain_now"

  * loop gain
  ac dec 20 1k 1g
  let loop = -v(vgain) / v(vgain_rep)
  let mag_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  wrdata servo_x{$point}.dat mag_db phase_deg

  * small-signal gain of an unloaded signal cell at 5 MHz, in chain dB
  ac lin 1 5meg 5meg
  let cell_now = 60 * log10(abs(v(load1_p) - v(load1_n)))
  echo "cell_x{$point}_db = $&cell_now"
end

* Output limit. The overload current empties the replica input, so no vgain
* can meet the target and the servo runs to its upper limit.
alter ioverload dc = 20u
op
let vgain_limit = v(vgain)
echo "vgain_limit = $&vgain_limit"
.endc

.end
