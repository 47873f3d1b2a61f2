* --------------------------------------------------------------------------
* expgen.spice   Exponential current generator with V-to-I and divider
* --------------------------------------------------------------------------

.subckt expgen vdd vss vctrl vref vbn vbp ia_src ia_snk ib_src1 ib_src2 itrim

xptat vdd vss vbn vbp_ptat e1 rtop e8 ptat
xcore vdd vss vbp_ptat e1 rtop e8 m_out base_a ea eb expgen_core

* ---- input dividers, 6 + 2 units of 25 kohm ------------------------------
* Divide by four, so the followers sit at 0.25 V or less and keep their
* V_DS under a PMOS diode of 1.2 V at ss and -40 C.
xrdc1 vctrl rdc1 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdc2 rdc1 rdc2 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdc3 rdc2 rdc3 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdc4 rdc3 rdc4 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdc5 rdc4 rdc5 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdc6 rdc5 ctrl_div vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdcl1 ctrl_div rdcl1 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdcl2 rdcl1 vss vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdr1 vref rdr1 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdr2 rdr1 rdr2 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdr3 rdr2 rdr3 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdr4 rdr3 rdr4 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdr5 rdr4 rdr5 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdr6 rdr5 ref_div vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdrl1 ref_div rdrl1 vss sky130_fd_pr__res_high_po w=0.69 l=53
xrdrl2 rdrl1 vss vss sky130_fd_pr__res_high_po w=0.69 l=53

* ---- V-to-I converter for vctrl -----------------------------------------
* PMOS input, because the input spans 0 V to 0.25 V.
* tail, 10 uA from the bias reference
xtc     vc_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, moderate inversion (gm/ID 11 at tt), W L = 80 um2 for matching
* at 0.25 V
xic1    vc_m ctrl_div vc_tail vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic2    vc_gate vc_src vc_tail vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Load mirror, 5 uA per side, V_DS,sat near 0.18 V. The follower's gate sits
* at 0.33 V to 0.47 V at x = 0 over the corners (0.39 V at tt), and a
* narrower mirror ran its output in triode there.
xlc1    vc_m vc_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlc2    vc_gate vc_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Follower, standard threshold. At ff, 85 C and x = 0 an lvt device carries
* 0.10 uA, which the 47 kohm of xrvc1 to xrvc4 there (50 kohm nominal) turns
* into 4.8 mV, or x = 0.02. This one carries 0.05 uA (2.3 mV).
xfc     ictrl_d vc_gate vc_src vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xccc    vc_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrvc1 vc_src rvc1 vss sky130_fd_pr__res_high_po w=0.69 l=26.5
xrvc2 rvc1 rvc2 vss sky130_fd_pr__res_high_po w=0.69 l=26.5
xrvc3 rvc2 rvc3 vss sky130_fd_pr__res_high_po w=0.69 l=26.5
xrvc4 rvc3 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.5

* ---- V-to-I converter for vref -----------------------------------------
* PMOS input, because the input spans 0 V to 0.25 V.
* tail, 10 uA from the bias reference
xtr     vr_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, moderate inversion (gm/ID 11 at tt), W L = 80 um2 for matching
* at 0.25 V
xir1    vr_m ref_div vr_tail vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xir2    vr_gate vr_src vr_tail vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Load mirror, 5 uA per side, V_DS,sat near 0.18 V, as the vctrl
* converter's. The follower's gate sits at 0.87 V to 0.98 V over the
* corners (0.92 V at tt), because vref is fixed.
xlr1    vr_m vr_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr2    vr_gate vr_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* follower, standard threshold as xfc, so the two converters match
xfr     iref_d vr_gate vr_src vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xccr    vr_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrvr1 vr_src rvr1 vss sky130_fd_pr__res_high_po w=0.69 l=26.5
xrvr2 rvr1 rvr2 vss sky130_fd_pr__res_high_po w=0.69 l=26.5
xrvr3 rvr2 rvr3 vss sky130_fd_pr__res_high_po w=0.69 l=26.5
xrvr4 rvr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.5

* ---- current steering mirrors -------------------------------------------
* I_ctrl to the divider diode, 1 : 1, unit of 5 uA. Wide diodes, because
* their V_SG at ss and -40 C sets the follower's V_DS. W L = 192 um2, because
* a 1 mV offset in these mirrors moves the chain by 0.5 dB at x = 1.
xmc1    ictrl_d ictrl_d vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmc2    g1 ictrl_d vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* I_ref as a sink for pair 1, PMOS 1 : 1 then NMOS 1 : 1
xmr1    iref_d iref_d vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmr2    iref_n iref_d vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* trim reference, a quarter of I_ref
* vref over res_high_po, so the trims give a voltage on the servo's units
* that holds over temperature, as a threshold offset does
xmr5    itrim iref_d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The tails sit at the pairs' sources, 0.22 V to 0.34 V at ss and -40 C, and
* these long devices still lose 7 % to 11 % of current per volt there. Each
* diode therefore sits under a cascode gated from rdr1, sized at twice its
* pair's unit, so its drain rests where the pair's sources are at x = 1/2.
* With plain diodes at V_GS the tail of pair 1 ran 3.1 % to 2.3 % short of
* I_ref, and pair 1's split ran high and clipped at x = 1.
* Tail units w = 32 l = 8, because V_DS,sat of 0.14 V at w = 8 left them on
* the knee at ss and -40 C.
xmr3    iref_c iref_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmrc0   iref_n rdr1 iref_c vss sky130_fd_pr__nfet_01v8 w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
xmrc1   iref_n rdr1 iref_c vss sky130_fd_pr__nfet_01v8 w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
xmr4    s1 iref_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* m I_P as a sink for pair 2, 4 : 4 units, diodes under eight cascode units
xmn0    m_cas m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn1    m_cas m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn2    m_cas m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn3    m_cas m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmnc0   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc1   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc2   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc3   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc4   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc5   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc6   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc7   m_out rdr1 m_cas vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt0    s2 m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt1    s2 m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt2    s2 m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt3    s2 m_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* I_x into R1, 4 : 4 units of up to 5 uA. L = 1 keeps the diode's V_SG near
* 1.15 V at ss and -40 C, so ix_d stays above the divider cascodes' sources.
* diode units
xmx0    ix_a ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmx1    ix_a ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmx2    ix_a ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmx3    ix_a ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Output units 2.3 % wider than the diode's. The slope of the law was set
* with the excess that the uncascoded output gave at 1.8 V, and the width now
* gives it at every supply.
xmo0    ix_b ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=65.5 l=1 ad=18.995 as=18.995 pd=131.58 ps=131.58
xmo1    ix_b ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=65.5 l=1 ad=18.995 as=18.995 pd=131.58 ps=131.58
xmo2    ix_b ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=65.5 l=1 ad=18.995 as=18.995 pd=131.58 ps=131.58
xmo3    ix_b ix_d vdd vdd sky130_fd_pr__pfet_01v8 w=65.5 l=1 ad=18.995 as=18.995 pd=131.58 ps=131.58
* Cascodes gated from vbp hold both mirror drains at one V_SD (0.53 V at ss,
* 1.62 V, -40 C and x = 1), so the ratio no longer follows vdd. They are lvt
* at W/L = 128, so their V_SG stays far enough under vbp's to leave 0.57 V
* across the diode-side cascode there. The diode's gate stays on ix_d, so the
* divider cascodes keep their headroom.
xkx     ix_d vbp ix_a vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xko     base_a vbp ix_b vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---- current divider ------------------------------------------------------
* Both pairs share their gates in weak inversion, so pair 2 splits m I_P in
* the ratio I_ctrl/I_ref. The fixed gates sit at 0.875 vref (divider tap
* rdr1), which leaves the tails 0.2 V of V_DS and the I_x diode enough room at
* ss and -40 C.
* Pair 1 at w = 52, so both pairs run at one current density at tt. m I_P is
* PTAT and I_ref is not, and the pairs are near moderate inversion, so a
* density ratio of 0.6 (w = 40 at ss and -40 C) bent the split by 0.7 %.
* pair 1, tail I_ref
xd1     x1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
xd2     vdd rdr1 s1 vss sky130_fd_pr__nfet_01v8 w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
* pair 2, tail m I_P, four units per side
xd3a    x3 g1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd3b    x3 g1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd3c    x3 g1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd3d    x3 g1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd4a    vdd rdr1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd4b    vdd rdr1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd4c    vdd rdr1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd4d    vdd rdr1 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Cascodes gated from g1 hold the drains of xd1 and xd3 at one level, so
* drain-induced barrier lowering does not skew the copied ratio. They are
* lvt, which leaves xd1 and xd3 about 0.12 V of V_DS, 0.06 V over V_DS,sat.
* xc1 at w = 52 with its pair, so xd1 and xd3 keep one V_DS
xc1     g1 g1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58
xc3a    ix_d g1 x3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3b    ix_d g1 x3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3c    ix_d g1 x3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3d    ix_d g1 x3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- emitter equalizer -----------------------------------------------------
* Input pair, lvt for headroom at 0.8 V, W L = 320 um2 for matching. Its
* offset adds to the base voltage of QA, 1 dB on the chain per mV. A larger
* pair loads the QA emitter, whose pole at 0.15 uA (x = 1) then cuts the
* loop's phase margin (35 deg at w=60 l=12).
xe1     eq_m ea eq_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xe2     vga eb eq_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* load mirror, W L = 256 um2. It runs at five times the density of the QA
* feed (1.8 uA against 0.34 uA at x = 1/2), so the diode sits 0.12 V below
* vga at tt.
xel1    eq_m eq_m vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xel2    vga eq_m vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail, w=4 l=4 against the w=4 l=1 reference unit to keep the loop slow,
* 3.6 uA at tt, where its V_DS of 0.18 V leaves it 20 mV over V_DS,sat. At
* 85 C it runs in triode, 75 mV (ss) and 83 mV (ff) short of V_DS,sat.
xet     eq_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcceq  vga vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ---- emitter feeds and output mirrors --------------------------------------
* Every unit below is one device, w = 31 l = 6, which carries about what half
* a PTAT unit does (0.79 uA at vbp_ptat at tt, 6 % above half a unit, a ratio
* that holds within 1 % at ss and -40 C and at ff and 85 C). The units run in
* moderate inversion at tt (gm/ID 16 to 17, over 20 at -40 C) with a V_DS,sat
* of 0.06 V to 0.09 V. The current error is gm/ID times sigma(V_T), so they
* are large: 0.43 mV of sigma(V_T), 0.7 % of current at tt. At w = 8 l = 2
* the QA and QB feeds alone spread the chain by 0.96 dB at one sigma.
* QA feed and QB feed
xpa     ea vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xpb     eb vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
* ia_src, ib_src1 and ib_src2, 10 units each
xoa0    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa1    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa2    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa3    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa4    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa5    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa6    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa7    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa8    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xoa9    ia_src vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_0  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_1  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_2  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_3  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_4  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_5  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_6  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_7  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_8  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob1_9  ib_src1 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_0  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_1  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_2  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_3  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_4  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_5  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_6  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_7  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_8  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
xob2_9  ib_src2 vbp_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58
* ia_snk feed
xpn     sn_top vga vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=6 ad=8.99 as=8.99 pd=62.58 ps=62.58

* ---- ia_snk cascode mirror, 1 : 10 ------------------------------------------
* The stacked diodes keep the lower devices at equal V_DS.
* lower units, w = 3 l = 12, long L for matching at up to 1 uA
xnr     sn_low sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno0    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno1    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno2    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno3    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno4    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno5    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno6    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno7    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno8    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno9    sn_out sn_low vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Cascodes at the same density, lvt. With standard devices the stack held
* sn_top at 1.57 V at ss, -40 C and x = 0, which left xpn 50 mV of V_SD and
* took 17 % off ia_snk.
xncr    sn_top sn_top sn_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnco    ia_snk sn_top sn_out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- wire loads -------------------------------------------------------------
cw_rdc1       rdc1 vss 4f
cw_rdc2       rdc2 vss 4f
cw_rdc3       rdc3 vss 4f
cw_rdc4       rdc4 vss 4f
cw_rdc5       rdc5 vss 4f
cw_rdcl1      rdcl1 vss 4f
cw_rdr1       rdr1 vss 4f
cw_rdr2       rdr2 vss 4f
cw_rdr3       rdr3 vss 4f
cw_rdr4       rdr4 vss 4f
cw_rdr5       rdr5 vss 4f
cw_rdrl1      rdrl1 vss 4f
cw_rvc1       rvc1 vss 4f
cw_rvc2       rvc2 vss 4f
cw_rvc3       rvc3 vss 4f
cw_vc_tail    vc_tail vss 4f
cw_vc_m       vc_m vss 4f
cw_vc_gate    vc_gate vss 4f
cw_vc_src     vc_src vss 4f
cw_rvr1       rvr1 vss 4f
cw_rvr2       rvr2 vss 4f
cw_rvr3       rvr3 vss 4f
cw_vr_tail    vr_tail vss 4f
cw_vr_m       vr_m vss 4f
cw_vr_gate    vr_gate vss 4f
cw_vr_src     vr_src vss 4f
cw_vbp_ptat   vbp_ptat vss 20f
cw_e1         e1 vss 4f
cw_rtop       rtop vss 4f
cw_e8         e8 vss 4f
cw_m_out      m_out vss 10f
cw_base_a     base_a vss 4f
cw_ea         ea vss 4f
cw_eb         eb vss 4f
cw_ctrl_div   ctrl_div vss 4f
cw_ref_div    ref_div vss 10f
cw_ictrl_d    ictrl_d vss 4f
cw_iref_d     iref_d vss 4f
cw_iref_n     iref_n vss 4f
cw_iref_c     iref_c vss 4f
cw_m_cas      m_cas vss 10f
cw_g1         g1 vss 10f
cw_s1         s1 vss 4f
cw_s2         s2 vss 10f
cw_ix_d       ix_d vss 10f
cw_ix_a       ix_a vss 10f
cw_ix_b       ix_b vss 10f
cw_x1         x1 vss 4f
cw_x3         x3 vss 4f
cw_eq_m       eq_m vss 4f
cw_eq_tail    eq_tail vss 4f
cw_vga        vga vss 15f
cw_sn_top     sn_top vss 4f
cw_sn_low     sn_low vss 4f
cw_sn_out     sn_out vss 4f
.ends
