* --------------------------------------------------------------------------
* dcoc.spice   Offset loop integrator and injection transconductor
* --------------------------------------------------------------------------

.subckt dcoc vdd vss vbn vbp vcm senp senn injp injn

* range and corner
* At 40 dB about 120 mV of correction is needed at the stage 1 output, the
* chain's own offset at 4 sigma (about 70 mV, from a mismatch run of stage 1)
* plus 48 mV from 10 mV of driver offset. At K = 1.9 that takes 1.3 V of
* differential integrator swing, and the integrator has about 0.5 V at 1.62 V.
* The transconductance is therefore five times higher (K near 10 at 40 dB,
* 0.25 V of swing for 120 mV) and R_int is 1.6 Mohm to keep the corner near
* 100 kHz. K is not the bare resistor ratio. The injection pair's 2/gm adds
* about 0.3 of the 21 kohm degeneration (6.1 kohm at tt, 7.1 kohm against
* 23 kohm at ss, -40 C), so the transconductance is about 0.77/R_deg. The
* factor holds over the corners because gm follows the constant-gm reference.

* --------------------------------------------------------------------------
* Integrator
* --------------------------------------------------------------------------

* input resistors, 1.6 Mohm a side
xrip1  senp   rip1   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip2  rip1   rip2   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip3  rip2   rip3   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip4  rip3   rip4   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip5  rip4   rip5   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip6  rip5   rip6   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip7  rip6   rip7   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip8  rip7   rip8   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip9  rip8   rip9   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrip10 rip9   vgp    vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin1  senn   rin1   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin2  rin1   rin2   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin3  rin2   rin3   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin4  rin3   rin4   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin5  rin4   rin5   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin6  rin5   rin6   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin7  rin6   rin7   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin8  rin7   rin8   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin9  rin8   rin9   vss sky130_fd_pr__res_high_po w=0.35 l=160
xrin10 rin9   vgn    vss sky130_fd_pr__res_high_po w=0.35 l=160

* Miller capacitors, 10 pF a side
xcip zn   vgp sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcin zp   vgn sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* nulling resistors, 14 kohm a side
* Without them the capacitors feed the input straight to the output above
* gm/C (1.4 MHz), with the sign of positive feedback, and the passband rises
* by up to 0.7 dB. The resistor is 1.2/gm at every corner, because the
* constant-gm bias ties gm to the same res_high_po sheet, so the zero sits in
* the left half plane and its lead cancels the lag of the input resistors' own
* capacitance. One device a side, because a chain of four units left the
* offset bench's operating point unsolved in one mismatch sample.
xrzn intn zn vss sky130_fd_pr__res_high_po w=1.41 l=60
xrzp intp zp vss sky130_fd_pr__res_high_po w=1.41 l=60

* input pair
* W L = 20 um2 for matching, 5 uA a side
xm1 intn vgp itail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm2 intp vgn itail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* tail, one bias unit
xm3 itail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* loads
* 5 uA at 0.25 uA/sq for a low V_SD,sat
xm4 intn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm5 intp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* output capacitors
* slow the common-mode loop below the pole at pcm
xcop intp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcon intn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* --------------------------------------------------------------------------
* Integrator common mode
* --------------------------------------------------------------------------

* two sense pairs against vcm
* The pairs saturate beyond about 0.1 V a side, so at large corrections the
* common mode sags (80 mV at ss, -40 C) while the differential loop still holds.
xm6  cma intp ctl1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm7  pcm vcm  ctl1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm8  cma intn ctl2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm9  pcm vcm  ctl2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm10 ctl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm11 ctl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* diodes
* half the load width, so 2.5 uA in the reference side sets 5 uA a side
xm12 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm13 cma cma vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* --------------------------------------------------------------------------
* Injection transconductor
* --------------------------------------------------------------------------

* pair
* 20 uA a side in moderate inversion (gm/I_D of 16 /V at tt, 20 /V at ss, -40 C)
xm14 injp intp srcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm15 injn intn srcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.2 as=1.2 pd=8.6 ps=8.6

* tails, two bias units each
* the bias current falls to about 0.70 of typical at ss, -40 C, and the range needs
* 17 uA of differential current there
xm16 srcp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xm17 srcn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* degeneration
* six units of the stage 1 load array, so K follows a resistor ratio
xrd1  srcp   rd1    vss sky130_fd_pr__res_high_po w=1.41 l=14
xrd2  rd1    rd2    vss sky130_fd_pr__res_high_po w=1.41 l=14
xrd3  rd2    rd3    vss sky130_fd_pr__res_high_po w=1.41 l=14
xrd4  rd3    rd4    vss sky130_fd_pr__res_high_po w=1.41 l=14
xrd5  rd4    rd5    vss sky130_fd_pr__res_high_po w=1.41 l=14
xrd6  rd5    srcn   vss sky130_fd_pr__res_high_po w=1.41 l=14

* standing current return
* Each source cancels its side's tail current, so stage 1 sees only the
* mismatch. w=17, not 16, because the sources sit at a lower V_SD than the vbp diode.
xm18 injp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.9 as=4.9 pd=34.6 ps=34.6
xm19 injn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.9 as=4.9 pd=34.6 ps=34.6

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

cw_vgp   vgp   vss 5f
cw_vgn   vgn   vss 5f
cw_intp  intp  vss 10f
cw_intn  intn  vss 10f
cw_itail itail vss 3f
cw_pcm   pcm   vss 5f
cw_cma   cma   vss 3f
cw_ctl1  ctl1  vss 2f
cw_ctl2  ctl2  vss 2f
cw_srcp  srcp  vss 3f
cw_srcn  srcn  vss 3f
cw_rip1  rip1  vss 2f
cw_rip2  rip2  vss 2f
cw_rip3  rip3  vss 2f
cw_rip4  rip4  vss 2f
cw_rip5  rip5  vss 2f
cw_rip6  rip6  vss 2f
cw_rip7  rip7  vss 2f
cw_rip8  rip8  vss 2f
cw_rip9  rip9  vss 2f
cw_rin1  rin1  vss 2f
cw_rin2  rin2  vss 2f
cw_rin3  rin3  vss 2f
cw_rin4  rin4  vss 2f
cw_rin5  rin5  vss 2f
cw_rin6  rin6  vss 2f
cw_rin7  rin7  vss 2f
cw_rin8  rin8  vss 2f
cw_rin9  rin9  vss 2f
cw_rd1   rd1   vss 2f
cw_rd2   rd2   vss 2f
cw_rd3   rd3   vss 2f
cw_rd4   rd4   vss 2f
cw_rd5   rd5   vss 2f
cw_zn    zn    vss 3f
cw_zp    zp    vss 3f
.ends dcoc
