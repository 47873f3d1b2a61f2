* --------------------------------------------------------------------------
* ptat.spice   Delta-V_EB PTAT cell with amplifier and start-up
* --------------------------------------------------------------------------
* The PMOS mirror and R_P are drawn with R1 and sit in expgen_core. This cell
* holds the 1 : 8 pnp cell, the branch amplifier and the start-up.

.subckt ptat vdd vss vbn vbp_ptat e1 rtop e8

* ---- pnp cell, 1 : 8 ----------------------------------------------------
xq1   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h  vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- branch amplifier ---------------------------------------------------
* The emitters sit at 0.57 V to 0.80 V, so the pair is lvt NMOS. rtop goes
* to the diode side, because the loop through R_P has the larger gain.
* input pair, weak inversion, W L = 80 um2 for about 0.5 mV offset sigma
xin1  amp_m    rtop amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin2  vbp_ptat e1   amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* load mirror, 1.8 uA a side at tt, 0.07 V more V_SG than the PTAT units,
* so the diode sits that far below vbp_ptat
xld1  amp_m amp_m vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xld2  vbp_ptat amp_m vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail, w=4 l=4 against the w=4 l=1 reference unit to keep the loop slow,
* 3.6 uA at tt, 57 mV over V_DS,sat. At 85 C it runs in triode, 34 mV (ss)
* and 41 mV (ff) short of V_DS,sat.
xtail amp_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- start-up -----------------------------------------------------------
* A PTAT unit copy against a small vbn sink senses the cell. While it is off,
* su_det sits low and su_on high, and xsu pulls vbp_ptat down with tens of uA.
* Once the cell runs, su_on sits at vss, so xsu is off with V_GS = 0.
* sense, one PTAT unit (1.5 uA at tt), held in triode by the sink once
* running, which leaves su_det within 20 mV of vdd
xss   su_det vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sink, long copy of the vbn unit, 0.43 uA at tt (0.31 to 0.59 uA over the
* corners), under a third of the sense
xsk   su_det vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter, minimum current
xsip  su_on su_det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin  su_on su_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, strong enough to move several pF in a few hundred ns
xsu   vbp_ptat su_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- compensation and wire loads ----------------------------------------
xcc   vbp_ptat vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_amp_m    amp_m    vss 5f
cw_amp_tail amp_tail vss 5f
cw_su_det   su_det   vss 3f
cw_su_on    su_on    vss 3f
.ends
