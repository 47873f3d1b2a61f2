* --------------------------------------------------------------------------
* gain_cell.spice   Cascode gain cell with triode-controlled input pair
* --------------------------------------------------------------------------

.subckt gain_cell vdd vss vbn inp inn outp outn vgain vcm

* input pair
* 80 uA a side, gm/ID 13 in saturation, so gm R_L reaches 6.5 above x = 1
xm1 dn  inp tail vss sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm2 dp  inn tail vss sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascodes on vgain
* lvt keeps vgain 100 mV under the servo limit at ss, -40 C, 1.62 V
xm3 outn vgain dn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm4 outp vgain dp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6

* tail
* 16 bias units of 10 uA, V_DS,sat near 0.12 V
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8     w=64 l=1 ad=18.6 as=18.6 pd=129 ps=129

* local load bias
* one 10 uA bias unit into a diode, mirrored six times into each fixed load
xm15 vbp_loc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm16 vbp_loc vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* fixed loads
* 55 uA a side, so the CMFB branch trims the rest both ways
xm6 outn vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm7 outp vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6

* common-mode loads
* 30 uA a side, six times the CMFB output branch, range 0 to 60 uA
xm8 outn pcm vdd vdd sky130_fd_pr__pfet_01v8     w=24 l=1 ad=7 as=7 pd=48.6 ps=48.6
xm9 outp pcm vdd vdd sky130_fd_pr__pfet_01v8     w=24 l=1 ad=7 as=7 pd=48.6 ps=48.6

* split load
* two units a side, the midpoint is the common-mode sense
xr1 outp mida vss sky130_fd_pr__res_high_po w=1.41 l=14
xr2 mida mid  vss sky130_fd_pr__res_high_po w=1.41 l=14
xr3 mid  midb vss sky130_fd_pr__res_high_po w=1.41 l=14
xr4 midb outn vss sky130_fd_pr__res_high_po w=1.41 l=14

* CMFB amplifier
* 10 uA tail, so the loop crosses near 150 MHz on the output capacitance
xm10 cmd  mid vcmt vss sky130_fd_pr__nfet_01v8  w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6
xm11 pcm  vcm vcmt vss sky130_fd_pr__nfet_01v8  w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6
xm12 vcmt vbn vss vss sky130_fd_pr__nfet_01v8   w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm13 cmd  cmd vdd vdd sky130_fd_pr__pfet_01v8   w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm14 pcm  pcm vdd vdd sky130_fd_pr__pfet_01v8   w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* wire loads
cw_dn   dn   vss 3f
cw_dp   dp   vss 3f
cw_tail tail vss 5f
cw_mid  mid  vss 3f
cw_mida mida vss 2f
cw_midb midb vss 2f
cw_pcm  pcm  vss 3f
cw_cmd  cmd  vss 2f
cw_vcmt vcmt vss 2f
cw_vbp  vbp_loc vss 3f
.ends gain_cell
