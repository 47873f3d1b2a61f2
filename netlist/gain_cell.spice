* --------------------------------------------------------------------------
* gain_cell.spice   Cascode gain cell with triode-controlled input pair
* --------------------------------------------------------------------------

.subckt gain_cell vdd vss vbn inp inn outp outn vgain vcm mid slw

* input pair
* 80 uA a side, gm/ID 13 in saturation, so gm R_L reaches 6.5 above x = 1
xm1 dn  inp tail vss sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm2 dp  inn tail vss sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascodes on vgain
* lvt keeps vgain 0.44 V under the servo limit at ss, -40 C, 1.62 V, where
* 100 mV is needed
xm3 outn vgain dn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm4 outp vgain dp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6

* tail
* 16 bias units of 10 uA, V_DS,sat near 0.14 V
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8     w=64 l=1 ad=18.6 as=18.6 pd=129 ps=129

* fixed loads
* 6.5 times the local diode, about 70 uA a side at tt, set by the slow CMFB path
xm6 outn vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 ad=15.1 as=15.1 pd=104.6 ps=104.6
xm7 outp vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 ad=15.1 as=15.1 pd=104.6 ps=104.6
xm16 vbp_loc vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* slow CMFB path
* slw comes from the stage's own cm_slow integrator, shared by every cell of
* the stage, and sets the local diode current through M15. At DC the stage's
* midpoint sits on vcm to within that integrator's offset, whatever the
* loads' V_SD at 1.62 V. CS is one unit a cell on the shared node.
* low gm, 12 uA at tt
xm15 vbp_loc slw vss vss sky130_fd_pr__nfet_01v8  w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
* 1.46 pF, keeps the slow loop under 1 MHz and clear of the fast one
xcs  slw vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* common-mode loads
* Fast CMFB path, twice the CMFB output branch, about 8 uA a side at tt.
* The slow path sets the DC, so a small ratio is enough. It keeps the gate load
* on pcm small, and that pole above the fast crossover. lvt, as the diode M14
* that they copy. The ratio came down from three when the CMFB pair left
* triode, because the stronger fast loop cost about 2 dB of HD3 at ff, -40 C.
xm8 outn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xm9 outp pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* split load
* two units a side, the midpoint is the common-mode sense
xr1 outp mida vss sky130_fd_pr__res_high_po w=1.41 l=14
xr2 mida mid  vss sky130_fd_pr__res_high_po w=1.41 l=14
xr3 mid  midb vss sky130_fd_pr__res_high_po w=1.41 l=14
xr4 midb outn vss sky130_fd_pr__res_high_po w=1.41 l=14

* CMFB amplifier
* One bias unit in the tail. The diodes are lvt because a pfet_01v8 diode
* needs 1.24 V of V_SG at ss, -40 C, 1.62 V, which left pcm at 0.38 V and the
* pair in triode at both ss corners. pcm now sits near 0.8 V there. The pair
* is w=2 so that its V_GS leaves the tail in saturation at ff, 85 C.
xm10 cmd  mid vcmt vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 pcm  vcm vcmt vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 vcmt vbn vss  vss sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.2  as=1.2  pd=8.6  ps=8.6
xm13 cmd  cmd vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2  as=1.2  pd=8.6  ps=8.6
xm14 pcm  pcm vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2  as=1.2  pd=8.6  ps=8.6

.ends gain_cell
