* --------------------------------------------------------------------------
* bias.spice   Constant-gm reference, start-up and vcm buffer
* --------------------------------------------------------------------------

.subckt bias vdd vss vref vcm vbn vbp

* constant-gm core
* MN1 at the input pair's current density, MN2 four times wider, so gm1 = 1/R_s
xmn1 n1  n1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.8 ps=2.8
xmn2 vbp n1 ns  vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.8 ps=2.8
xmn3 vbp n1 ns  vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.8 ps=2.8
xmn4 vbp n1 ns  vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.8 ps=2.8
xmn5 vbp n1 ns  vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.8 ps=2.8

* R_s, units of the gain cell load array
xrs1 ns  rs1 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrs2 rs1 vss vss sky130_fd_pr__res_high_po w=1.41 l=14

* PMOS mirror
* 10 uA per w=8 l=1 device, the vbp unit
xmp1 n1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmp3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* vbn unit
* 10 uA into w=4 l=1, the density every tail copies
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* start-up
* st sits high until vbn rises, and MS1 pulls vbp down. The long pull-up leaks about 0.1 uA.
xms1 vbp st  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xms2 st  vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.7 ps=1.7
xms3 st  vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* vcm buffer
* single stage, so a large capacitance on the pin only lowers its crossover
xmb1 bd  vref bt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmb2 vcm fb   bt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmb3 bt  vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.6 as=4.6 pd=33 ps=33
xmb4 bd  bd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmb5 vcm bd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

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

* divider feed
* sources the divider current, so the pair stays balanced and the offset small
xmb6 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* output capacitor
* holds the buffer stable with nothing on the pin
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cw_n1  n1  vss 3f
cw_ns  ns  vss 3f
cw_rs1 rs1 vss 2f
cw_st  st  vss 2f
cw_bd  bd  vss 3f
cw_bt  bt  vss 3f
cw_fb  fb  vss 3f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
.ends bias
