* --------------------------------------------------------------------------
* servo.spice   Replica servo amplifier with input and target networks
* --------------------------------------------------------------------------

.subckt servo vdd vss vbn vbp vcm ia_src ia_snk ib_src1 ib_src2 rep_inp rep_inn
+ rep_outp rep_outn vgain

* ---- replica input, R_a = 26 units ---------------------------------------
* Every resistor in this block is one unit of about 640 ohm, so R_b/R_a
* = 25/26 holds over process and temperature. The replica runs large-signal
* at x = 0 and reads about 2 dB more gain than a small-signal cell there, so
* the ratio is set for 20 dB at x = 1/2 on the chain rather than -1 dB at x = 0.
* upper half, ia_src into vcm
xrap01 ia_src   rap01    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap02 rap01    rap02    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap03 rap02    rap03    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap04 rap03    rap04    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap05 rap04    rap05    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap06 rap05    rap06    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap07 rap06    rap07    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap08 rap07    rap08    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap09 rap08    rap09    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap10 rap09    rap10    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap11 rap10    rap11    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap12 rap11    rap12    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrap13 rap12    vcm      vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
* lower half, vcm into ia_snk
xran01 vcm      ran01    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran02 ran01    ran02    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran03 ran02    ran03    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran04 ran03    ran04    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran05 ran04    ran05    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran06 ran05    ran06    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran07 ran06    ran07    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran08 ran07    ran08    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran09 ran08    ran09    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran10 ran09    ran10    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran11 ran10    ran11    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran12 ran11    ran12    vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xran13 ran12    ia_snk   vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
* rep_inp and rep_inn reach the generator nodes through one unit each.
* They feed only the replica's gates, so these units carry no current.
xsp    ia_src   rep_inp  vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xsn    ia_snk   rep_inn  vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4

* ---- target, R_b = 25 units ----------------------------------------------
* ib_src1 is the target node, V_b above rep_outn
xrb01  ib_src1  rb01     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb02  rb01     rb02     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb03  rb02     rb03     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb04  rb03     rb04     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb05  rb04     rb05     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb06  rb05     rb06     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb07  rb06     rb07     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb08  rb07     rb08     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb09  rb08     rb09     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb10  rb09     rb10     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb11  rb10     rb11     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb12  rb11     rb12     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb13  rb12     rb13     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb14  rb13     rb14     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb15  rb14     rb15     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb16  rb15     rb16     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb17  rb16     rb17     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb18  rb17     rb18     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb19  rb18     rb19     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb20  rb19     rb20     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb21  rb20     rb21     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb22  rb21     rb22     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb23  rb22     rb23     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb24  rb23     rb24     vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
xrb25  rb24     rep_outn vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4
* ib_src2 enters rep_outp through one unit, so both sources sit at the
* same drain voltage once the loop settles, 0.15 V lower than through a
* second R_b.
xrf    ib_src2  rep_outp vss              sky130_fd_pr__res_high_po   w=2.85 l=4.4

* ---- input stage ---------------------------------------------------------
* The NMOS pair folds into an NMOS mirror. A PMOS mirror load would take about
* 1.2 V of V_SG and leave the pair no room at 1.62 V.
* pair, 2.3 uA a side in weak inversion, W L = 64 um2 for matching
xm1    f1       rep_outp tail     vss     sky130_fd_pr__nfet_01v8     w=16 l=4 ad=4.6 as=4.6 pd=33 ps=33
xm2    o1       ib_src1  tail     vss     sky130_fd_pr__nfet_01v8     w=16 l=4 ad=4.6 as=4.6 pd=33 ps=33

* tail, one sink unit, 4.6 uA
xm5    tail     vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* local PMOS bias
* A sink unit into a fold-source unit, so every fold source carries exactly
* the tail current. The node also keeps about 13 pF of gates off the bias
* block's vbp, which is not used here.
xm15   pbias    pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm16   pbias    vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* fold sources
* Their mismatch dominated the offset at w=24 l=4, so they are four times
* larger (0.8 mV sigma at the input over 30 mismatch samples at tt).
xm3    f1       pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm4    o1       pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6

* mirror, half the tail current, strong inversion so that it adds little
* offset
xm6    f1       f1       s6       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm7    o1       f1       s7       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6

* Sink units under the mirror copy the drop of the output limiter, so o1
* rests at the level that the output stage needs.
xm6s   s6       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm7s   s7       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6

* ---- output stage --------------------------------------------------------
* Eight mirror units carry four fold-source units, so each runs at half the
* tail current, as the mirror does.
xm8a   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8b   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8c   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8d   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8e   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8f   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8g   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm8h   vgain    o1       s8       vss     sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6

* sink limit, one sink unit per mirror unit
xm9a   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9b   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9c   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9d   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9e   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9f   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9g   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm9h   s8       vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6

* source, four fold-source units, about 18 uA, which also bounds the current
* that the upper clamp must take
xm10a  vgain    pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm10b  vgain    pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm10c  vgain    pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm10d  vgain    pbias    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6

* compensation
* Rz above 1/gm of the output stage puts the zero in the left half plane.
xrz    o1       rz       vss              sky130_fd_pr__res_high_po   w=1.41 l=42
xcc    rz       vgain                     sky130_fd_pr__cap_mim_m3_1  w=63 l=63

* ---- output clamps -------------------------------------------------------
* upper, a wide PMOS to ground with its gate one lvt V_GS below vcm
* It takes the whole source current at 1.57 V to 1.78 V over the corners. At
* ss_cold it stays off, and the source runs out of headroom just below vdd.
xm11   vdd      vcm      clref    vss     sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6
xm12   clref    vbn      vss      vss     sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm13   vss      clref    vgain    vgain   sky130_fd_pr__pfet_01v8     w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* lower, an lvt follower from vcm
* It holds vgain near 0.6 V against the sink limit, so the cells keep some
* current and the loop keeps its sign at start-up.
xm14   vdd      vcm      vgain    vss     sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6

* ---- wire loads ----------------------------------------------------------
cw_tail   tail   vss 4f
cw_f1     f1     vss 4f
cw_o1     o1     vss 10f
cw_s6     s6     vss 4f
cw_s7     s7     vss 4f
cw_s8     s8     vss 4f
cw_rz     rz     vss 4f
cw_clref  clref  vss 4f
cw_pbias  pbias  vss 10f
cw_rap01  rap01  vss 2f
cw_rap02  rap02  vss 2f
cw_rap03  rap03  vss 2f
cw_rap04  rap04  vss 2f
cw_rap05  rap05  vss 2f
cw_rap06  rap06  vss 2f
cw_rap07  rap07  vss 2f
cw_rap08  rap08  vss 2f
cw_rap09  rap09  vss 2f
cw_rap10  rap10  vss 2f
cw_rap11  rap11  vss 2f
cw_rap12  rap12  vss 2f
cw_ran01  ran01  vss 2f
cw_ran02  ran02  vss 2f
cw_ran03  ran03  vss 2f
cw_ran04  ran04  vss 2f
cw_ran05  ran05  vss 2f
cw_ran06  ran06  vss 2f
cw_ran07  ran07  vss 2f
cw_ran08  ran08  vss 2f
cw_ran09  ran09  vss 2f
cw_ran10  ran10  vss 2f
cw_ran11  ran11  vss 2f
cw_ran12  ran12  vss 2f
cw_rb01   rb01   vss 2f
cw_rb02   rb02   vss 2f
cw_rb03   rb03   vss 2f
cw_rb04   rb04   vss 2f
cw_rb05   rb05   vss 2f
cw_rb06   rb06   vss 2f
cw_rb07   rb07   vss 2f
cw_rb08   rb08   vss 2f
cw_rb09   rb09   vss 2f
cw_rb10   rb10   vss 2f
cw_rb11   rb11   vss 2f
cw_rb12   rb12   vss 2f
cw_rb13   rb13   vss 2f
cw_rb14   rb14   vss 2f
cw_rb15   rb15   vss 2f
cw_rb16   rb16   vss 2f
cw_rb17   rb17   vss 2f
cw_rb18   rb18   vss 2f
cw_rb19   rb19   vss 2f
cw_rb20   rb20   vss 2f
cw_rb21   rb21   vss 2f
cw_rb22   rb22   vss 2f
cw_rb23   rb23   vss 2f
cw_rb24   rb24   vss 2f
.ends servo
