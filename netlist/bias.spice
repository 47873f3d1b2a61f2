* --------------------------------------------------------------------------
* bias.spice   Constant-gm reference, start-up and vcm buffer
* --------------------------------------------------------------------------

.subckt bias vdd vss vref vcm vbn vbp

* constant-gm core
* MN1 is the diode, and MN2 to MN5 over R_s run at a quarter of its density.
* MN1 sits at the input pair's gm/ID (14 at tt) and the group at 20. The
* units are large because about 1.6 % of current moves per mV of V_GS offset
* between MN1 and the group.
xmn1 n1  n1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn2 vbc n1 ns  vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn3 vbc n1 ns  vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn4 vbc n1 ns  vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn5 vbc n1 ns  vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.6 ps=60.6

* R_s, units of the gain cell load array
* a string of five beside a string of three, 1.875 units, which leaves
* gm_sat R_L at 6.5 or more at ff, 85 C, where the long core runs low
xrs1 ns   rsa1 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs2 rsa1 rsa2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs3 rsa2 rsa3 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs4 rsa3 rsa4 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs5 rsa4 vss  vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs6 ns   rsb1 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs7 rsb1 rsb2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs8 rsb2 vss  vss sky130_fd_pr__res_high_po w=1.41 l=14

* PMOS mirror
* four w=8 l=4 units per 10 uA over five load units (17.5 kohm). The core
* amplifies a mirror error about twofold, and the source resistors cut it
* by three. They take 0.13 V at ss, -40 C, where MN2 keeps 0.13 V of V_DS.
xmp1a n1  vbc spm vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp1b n1  vbc spm vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp1c n1  vbc spm vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp1d n1  vbc spm vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp2a vbc vbc spd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp2b vbc vbc spd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp2c vbc vbc spd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp2d vbc vbc spd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xrpm1 vdd rpm1 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpm2 rpm1 rpm2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpm3 rpm2 rpm3 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpm4 rpm3 rpm4 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpm5 rpm4 spm vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpd1 vdd rpd1 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpd2 rpd1 rpd2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpd3 rpd2 rpd3 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpd4 rpd3 rpd4 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpd5 rpd4 spd vss sky130_fd_pr__res_high_po w=1.41 l=14

* vbn unit
* two copies of the core current into two w=4 l=1 diodes, the density every tail copies
xmp3a vbn vbc spn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3b vbn vbc spn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3c vbn vbc spn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3d vbn vbc spn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xrpn11 vdd rpn11 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn12 rpn11 rpn12 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn13 rpn12 rpn13 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn14 rpn13 rpn14 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn15 rpn14 spn1 vss sky130_fd_pr__res_high_po w=1.41 l=14
xmp3e vbn vbc spn2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3f vbn vbc spn2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3g vbn vbc spn2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3h vbn vbc spn2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xrpn21 vdd rpn21 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn22 rpn21 rpn22 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn23 rpn22 rpn23 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn24 rpn23 rpn24 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrpn25 rpn24 spn2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xmn7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* vbp unit
* a copy of MN1 sinks 10 uA from the w=8 l=1 diode
xmn8 vbp n1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* start-up
* st sits high until vbn rises, and MS1 pulls vbc down. The long pull-up
* leaks 0.54 uA at tt, and 0.30 to 0.96 uA over the corners.
xms1 vbc st  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xms2 st  vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.7 ps=1.7
xms3 st  vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* vcm buffer
* Two stages, so the pin holds within a few mV under 10 uA either way. The
* mirror diode sits on the fb side, so bo falls as vcm rises. The tail is
* one vbn unit, which keeps the pair's gm and so the Miller capacitor small.
xmb1 bo  vref bt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmb2 bd  fb   bt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmb3 bt  vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xmb4 bd  bd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmb5 bo  bd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* output stage
* MB6 is 17 mirror units. MB7 sets its current 15 % above the mirror's
* density at tt, so bo rests 20 mV below bd. MB7 is eight vbn units (86 uA
* at tt), enough to take 10 uA fed into the pin at ss, -40 C with more than
* 50 uA left in MB6.
xmb6 vcm bo  vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1 ad=39 as=39 pd=273 ps=273
xmb7 vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=65 ps=65

* Miller compensation
* 5 pF with 1.9 kohm, about 2.1 / gm of MB6, so the zero lies in the left
* half plane near the output pole with 20 pF on the pin
xrz  bo  bz  vss sky130_fd_pr__res_high_po w=1.41 l=7
xcc  bz  vcm sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* feedback divider, 1.25 from 1.00 V
* four units over sixteen, 4.6 uA
xrt1 vcm rt1 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt4 rt3 fb  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb1  fb  rb1  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb2  rb1 rb2  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb3  rb2 rb3  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb4  rb3 rb4  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb5  rb4 rb5  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb6  rb5 rb6  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb7  rb6 rb7  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb8  rb7 rb8  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb9  rb8 rb9  vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrb16 rb15 vss  vss sky130_fd_pr__res_high_po w=0.69 l=28

* wire loads
cw_n1  n1  vss 10f
cw_ns  ns  vss 5f
cw_rsa1 rsa1 vss 2f
cw_rsa2 rsa2 vss 2f
cw_rsa3 rsa3 vss 2f
cw_rsa4 rsa4 vss 2f
cw_rsb1 rsb1 vss 2f
cw_rsb2 rsb2 vss 2f
cw_vbc vbc vss 10f
cw_rpm1   rpm1   vss 2f
cw_rpm2   rpm2   vss 2f
cw_rpm3   rpm3   vss 2f
cw_rpm4   rpm4   vss 2f
cw_spm    spm    vss 2f
cw_rpd1   rpd1   vss 2f
cw_rpd2   rpd2   vss 2f
cw_rpd3   rpd3   vss 2f
cw_rpd4   rpd4   vss 2f
cw_spd    spd    vss 2f
cw_rpn11  rpn11  vss 2f
cw_rpn12  rpn12  vss 2f
cw_rpn13  rpn13  vss 2f
cw_rpn14  rpn14  vss 2f
cw_spn1   spn1   vss 2f
cw_rpn21  rpn21  vss 2f
cw_rpn22  rpn22  vss 2f
cw_rpn23  rpn23  vss 2f
cw_rpn24  rpn24  vss 2f
cw_spn2   spn2   vss 2f
cw_st  st  vss 2f
cw_bd  bd  vss 3f
cw_bo  bo  vss 3f
cw_bz  bz  vss 2f
cw_bt  bt  vss 3f
cw_fb  fb  vss 3f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
.ends bias
