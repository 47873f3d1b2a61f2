* --------------------------------------------------------------------------
* expgen_core.spice   Matched pnp pair, R1, R_P and PTAT mirror
* --------------------------------------------------------------------------

.subckt expgen_core vdd vss vbp_ptat e1 rtop e8 m_out base_a ea eb

* ---- PTAT mirror --------------------------------------------------------
* Unit of 1.5 uA at tt (1.1 uA at ss, -40 C to 2.0 uA at ff, 85 C), moderate
* inversion at gm/ID 16, L = 2 for output resistance. The mirror ratio m = 5
* sets the law, so every branch is built from repeated units.
* branch to the single emitter (2 units)
xpe1  e1   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpe2  e1   vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* branch to R_P (2 units)
xpr1  rtop vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr2  rtop vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* m I_P = 15 uA at tt to the divider sink (10 units)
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
* R_P is 25 units and R1 is 4 units, so m ln(8) R1/R_P = 1.66 and the chain
* spans about 43 dB, which leaves a dB of margin at each end of 0 to 40 dB

xrp1  rtop  rp1   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp2  rp1   rp2   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp3  rp2   rp3   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp4  rp3   rp4   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp5  rp4   rp5   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp6  rp5   rp6   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp7  rp6   rp7   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp8  rp7   rp8   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp9  rp8   rp9   vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp10 rp9   rp10  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp11 rp10  rp11  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp12 rp11  rp12  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp13 rp12  rp13  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp14 rp13  rp14  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp15 rp14  rp15  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp16 rp15  rp16  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp17 rp16  rp17  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp18 rp17  rp18  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp19 rp18  rp19  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp20 rp19  rp20  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp21 rp20  rp21  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp22 rp21  rp22  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp23 rp22  rp23  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp24 rp23  rp24  vss sky130_fd_pr__res_high_po w=1.41 l=2
xrp25 rp24  e8    vss sky130_fd_pr__res_high_po w=1.41 l=2
xr1a  base_a r1_1   vss sky130_fd_pr__res_high_po w=1.41 l=2
xr1b  r1_1   r1_2   vss sky130_fd_pr__res_high_po w=1.41 l=2
xr1c  r1_2   r1_3   vss sky130_fd_pr__res_high_po w=1.41 l=2
xr1d  r1_3   vss    vss sky130_fd_pr__res_high_po w=1.41 l=2
* Copy of R1 in the base of QB. It carries QB's base current, so the base
* currents (beta about 2.5) cancel at x = 0 instead of adding to the exponent.
xr2a  base_b r2_1   vss sky130_fd_pr__res_high_po w=1.41 l=2
xr2b  r2_1   r2_2   vss sky130_fd_pr__res_high_po w=1.41 l=2
xr2c  r2_2   r2_3   vss sky130_fd_pr__res_high_po w=1.41 l=2
xr2d  r2_3   vss    vss sky130_fd_pr__res_high_po w=1.41 l=2

* ---- exponential pair, 2 + 2 units --------------------------------------
xqa1  vss base_a ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1  vss base_b eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2  vss base_b eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2  vss base_a ea sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends
