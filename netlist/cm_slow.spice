* --------------------------------------------------------------------------
* cm_slow.spice   Slow common-mode integrator of one gain stage
* --------------------------------------------------------------------------

.subckt cm_slow vdd vss vbn vcm mid slw

* One instance serves every cell of a stage. It compares the stage's shared
* resistor midpoint with vcm and drives the shared slw node, which carries one
* CS unit for each cell, so the integrator gain per cell is the same in every
* stage. Its own offset is the stage's common-mode error at DC.

* input pair
* narrow and long, so the large V_GS keeps the tail in saturation at ss,
* -40 C, 1.62 V, and 20 um2 each for about 1.1 mV of pair offset sigma
xm1 dg   vcm  tl vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm2 slw  mid  tl vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6

* tail, about 0.17 uA
* a low gm of the pair keeps the slow loop near 1 MHz with small CS units
xm3 tl   vbn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4

* mirror load
* lvt, so the diode leaves the pair's drain 0.39 V of V_DS (0.30 V over
* V_DS,sat) at ss, -40 C, 1.62 V, and 32 um2 each, because the mirror's
* offset reaches the input at 0.7 of its size (gm/ID 9.7 against the pair's
* 13.9 at tt)
xm4 dg   dg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm5 slw  dg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.6 ps=4.6

* wire loads
cw_dg dg vss 2f
cw_tl tl vss 2f
.ends cm_slow
