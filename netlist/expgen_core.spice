* --------------------------------------------------------------------------
* expgen_core.spice   Matched pnp pair, R1, R_P and PTAT mirror
* --------------------------------------------------------------------------

.subckt expgen_core vdd vss vbp_ptat e1 rtop e8 m_out base_a ea eb

* ---- PTAT mirror --------------------------------------------------------
* Unit of 2 uA in weak inversion, L = 2 for output resistance. The mirror ratio m = 5
* sets the law, so every branch is built from repeated units.
* branch to the single emitter (2 units)
xpe1  e1   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpe2  e1   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* branch to R_P (2 units)
xpr1  rtop vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr2  rtop vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* m I_P = 20 uA to the divider sink (10 units)
xpm1  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm2  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm3  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm4  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm5  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm6  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm7  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm8  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm9  m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm10 m_out   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- resistors, one unit of w = 1.41 ------------------------------------
* R_P is 13 units and R1 is 2 units, so m ln(8) R1/R_P = 1.600

xrp1  rtop rp1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp2  rp1 rp2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp3  rp2 rp3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp4  rp3 rp4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp5  rp4 rp5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp6  rp5 rp6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp7  rp6 rp7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp8  rp7 rp8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp9  rp8 rp9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp10 rp9 rp10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp11 rp10 rp11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp12 rp11 rp12 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp13 rp12 e8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xr1a  base_a r1_mid vss sky130_fd_pr__res_high_po w=1.41 l=4
xr1b  r1_mid vss   vss sky130_fd_pr__res_high_po w=1.41 l=4
* Copy of R1 in the base of QB. It carries QB's base current, so the base
* currents (beta about 2.5) cancel at x = 0 instead of adding to the exponent.
xr2a  base_b r2_mid vss sky130_fd_pr__res_high_po w=1.41 l=4
xr2b  r2_mid vss   vss sky130_fd_pr__res_high_po w=1.41 l=4

* ---- exponential pair, 2 + 2 units --------------------------------------
xqa1  vss base_a ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1  vss base_b eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2  vss base_b eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2  vss base_a ea sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- wire loads ---------------------------------------------------------
cw_rp1      rp1 vss 3f
cw_rp2      rp2 vss 3f
cw_rp3      rp3 vss 3f
cw_rp4      rp4 vss 3f
cw_rp5      rp5 vss 3f
cw_rp6      rp6 vss 3f
cw_rp7      rp7 vss 3f
cw_rp8      rp8 vss 3f
cw_rp9      rp9 vss 3f
cw_rp10     rp10 vss 3f
cw_rp11     rp11 vss 3f
cw_rp12     rp12 vss 3f
cw_r1_mid   r1_mid vss 3f
cw_r2_mid   r2_mid vss 3f
cw_base_b   base_b vss 5f
.ends
