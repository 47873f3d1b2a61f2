* --------------------------------------------------------------------------
* doogain.spice   Top level of the dB-linear variable-gain amplifier
* --------------------------------------------------------------------------

.subckt doogain vdd vss inp inn outp outn vctrl vref vcm
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9
+ to0 to1 to2 to3 to4 to5 to6 to7 to8 to9

* bias and gain law
xbias  vdd vss vref vcm vbn vbp bias
xgen   vdd vss vctrl vref vbn vbp ia_src ia_snk ib_src1 ib_src2 itrim expgen

* replica and servo
xservo vdd vss vbn vbp vcm ia_src ia_snk ib_src1 ib_src2 rep_inp rep_inn rep_outp rep_outn vgain servo
xrep   vdd vss vbn rep_inp rep_inn rep_outp rep_outn vgain vcm rep_mid rep_slw gain_cell
xcmr   vdd vss vbn vcm rep_mid rep_slw cm_slow

* replica trims
* A higher code raises the gain. The input trim drives a loop current
* through R_a and the two feed units, a fixed voltage beside V_a, so it acts
* most at x = 1. The output trim shifts the replica's output against V_b,
* about the same number of dB at every x. Both references are copies of the
* generator's vref current, so a trim is a voltage on res_high_po that holds
* over temperature and supply, as the threshold offsets that it cancels do.
* Fingers of w=0.5 keep the copies in one model bin, 96 nA each from the
* thirteen fingers of the diode.
xtrd   itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=8 nf=13 ad=1.89 as=1.89 pd=14.8 ps=14.8

* input trim
* 6.0 nA a code from code 256 up and 14 nA below it. At 12 nA a code the
* step at x = 1 reached 0.19 dB at -40 C, while the far end of the range
* must still take 24 dB off at 85 C, where a code moves the gain least.
xtri   tri_ref  itrim vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 nf=14 ad=2.03 as=2.03 pd=22.1 ps=22.1
xtriu  tri_refu itrim vss vss sky130_fd_pr__nfet_01v8 w=15 l=8 nf=30 ad=4.35 as=4.35 pd=47.4 ps=47.4
xdti   vdd vss tri_ref tri_refu rep_inn rep_inp ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 trim_dac_in

* output trim
* 24 nA a code below code 512 and 48 nA above it. The lower line at 48 nA
* switched the chain off below code 200 at ss_cold, while the upper line
* needs its 48 nA to lift the gain 16.4 dB at ss_hot.
xtro   tro_ref  itrim vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=32 ad=4.64 as=4.64 pd=50.6 ps=50.6
xtrou  tro_refu itrim vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=64 ad=9.28 as=9.28 pd=101 ps=101
xdto   vdd vss tro_ref tro_refu rep_outn rep_outp to0 to1 to2 to3 to4 to5 to6 to7 to8 to9 trim_dac_out

* stage 1, one unit
xs1    vdd vss vbn inp  inn  s1p  s1n  vgain vcm s1m s1w gain_cell
xcm1   vdd vss vbn vcm s1m s1w cm_slow

* stage 2, two units on one slow common-mode integrator
xs2a   vdd vss vbn s1p  s1n  s2p  s2n  vgain vcm s2m s2w gain_cell
xs2b   vdd vss vbn s1p  s1n  s2p  s2n  vgain vcm s2m s2w gain_cell
xcm2   vdd vss vbn vcm s2m s2w cm_slow

* stage 3, four units on one slow common-mode integrator
xs3a   vdd vss vbn s2p  s2n  outp outn vgain vcm s3m s3w gain_cell
xs3b   vdd vss vbn s2p  s2n  outp outn vgain vcm s3m s3w gain_cell
xs3c   vdd vss vbn s2p  s2n  outp outn vgain vcm s3m s3w gain_cell
xs3d   vdd vss vbn s2p  s2n  outp outn vgain vcm s3m s3w gain_cell
xcm3   vdd vss vbn vcm s3m s3w cm_slow

* offset loop, senses the output and injects at stage 1
xdcoc  vdd vss vbn vbp vcm outp outn s1p s1n dcoc

* wire loads
* The cells' own wiring comes from their extraction. The nets between cells
* are estimated at 0.1 fF/um of metal 2 over the drawn cell's pitch of
* 36.2 um, one pitch a unit for the shared midpoints.
cw_s1m     s1m     vss 4f
cw_s2m     s2m     vss 8f
cw_s3m     s3m     vss 15f
cw_rep_mid rep_mid vss 4f
cw_s1p     s1p     vss 20f
cw_s1n     s1n     vss 20f
cw_s2p     s2p     vss 30f
cw_s2n     s2n     vss 30f
cw_outp    outp    vss 40f
cw_outn    outn    vss 40f
cw_vgain   vgain   vss 60f
cw_vbn     vbn     vss 40f
cw_vbp     vbp     vss 20f
cw_rep_slw rep_slw vss 3f
cw_s1w     s1w     vss 3f
cw_s2w     s2w     vss 10f
cw_s3w     s3w     vss 20f
cw_rep_inp rep_inp vss 5f
cw_rep_inn rep_inn vss 5f
cw_repoutp rep_outp vss 5f
cw_repoutn rep_outn vss 5f
cw_ia_src  ia_src  vss 10f
cw_ia_snk  ia_snk  vss 10f
cw_ib_src1 ib_src1 vss 10f
cw_ib_src2 ib_src2 vss 10f
.ends doogain
