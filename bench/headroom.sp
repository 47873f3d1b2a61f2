doogain operating-point headroom at both ends of the control range

.include netlist/expgen.spice
.include netlist/doogain.spice

* supply and references
vdd   vdd   0 {vdd}
vref  vref  0 1.0
vctrl vctrl 0 0

* 200 ohm differential source at vcm
ecm   cm    0 vcm 0 1
vsp   sp    cm  dc 0
vsn   cm    sn  dc 0
rsp   sp    inp 100
rsn   sn    inn 100

* device and output loads
.include bench/trim_codes.inc
xdut  vdd 0 inp inn outp outn vctrl vref vcm
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9
+ to0 to1 to2 to3 to4 to5 to6 to7 to8 to9
+ doogain
clp   outp  0 0.5p
cln   outn  0 0.5p

* load on the vcm pin, positive out of the pin
.param iload = 0
iload vcm   0 dc {iload}

* load sense copies
* The drawn cell is simulated from its extraction, whose fingers are
* numbered, so each load is read through a copy of its own size at the
* same gate and drain voltages. The drain follows through a source, so the
* copy draws nothing from the chain. Its own mismatch moves V_DSAT by
* well under a millivolt.
esense_xrep_6 dsense_xrep_6 0 xdut.rep_outn 0 1
xsense_xrep_6 dsense_xrep_6 xdut.xrep.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xrep_7 dsense_xrep_7 0 xdut.rep_outp 0 1
xsense_xrep_7 dsense_xrep_7 xdut.xrep.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xrep_8 dsense_xrep_8 0 xdut.rep_outn 0 1
xsense_xrep_8 dsense_xrep_8 xdut.xrep.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xrep_9 dsense_xrep_9 0 xdut.rep_outp 0 1
xsense_xrep_9 dsense_xrep_9 xdut.xrep.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs1_6 dsense_xs1_6 0 xdut.s1n 0 1
xsense_xs1_6 dsense_xs1_6 xdut.xs1.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs1_7 dsense_xs1_7 0 xdut.s1p 0 1
xsense_xs1_7 dsense_xs1_7 xdut.xs1.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs1_8 dsense_xs1_8 0 xdut.s1n 0 1
xsense_xs1_8 dsense_xs1_8 xdut.xs1.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs1_9 dsense_xs1_9 0 xdut.s1p 0 1
xsense_xs1_9 dsense_xs1_9 xdut.xs1.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs2a_6 dsense_xs2a_6 0 xdut.s2n 0 1
xsense_xs2a_6 dsense_xs2a_6 xdut.xs2a.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs2a_7 dsense_xs2a_7 0 xdut.s2p 0 1
xsense_xs2a_7 dsense_xs2a_7 xdut.xs2a.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs2a_8 dsense_xs2a_8 0 xdut.s2n 0 1
xsense_xs2a_8 dsense_xs2a_8 xdut.xs2a.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs2a_9 dsense_xs2a_9 0 xdut.s2p 0 1
xsense_xs2a_9 dsense_xs2a_9 xdut.xs2a.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs2b_6 dsense_xs2b_6 0 xdut.s2n 0 1
xsense_xs2b_6 dsense_xs2b_6 xdut.xs2b.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs2b_7 dsense_xs2b_7 0 xdut.s2p 0 1
xsense_xs2b_7 dsense_xs2b_7 xdut.xs2b.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs2b_8 dsense_xs2b_8 0 xdut.s2n 0 1
xsense_xs2b_8 dsense_xs2b_8 xdut.xs2b.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs2b_9 dsense_xs2b_9 0 xdut.s2p 0 1
xsense_xs2b_9 dsense_xs2b_9 xdut.xs2b.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3a_6 dsense_xs3a_6 0 outn 0 1
xsense_xs3a_6 dsense_xs3a_6 xdut.xs3a.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3a_7 dsense_xs3a_7 0 outp 0 1
xsense_xs3a_7 dsense_xs3a_7 xdut.xs3a.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3a_8 dsense_xs3a_8 0 outn 0 1
xsense_xs3a_8 dsense_xs3a_8 xdut.xs3a.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3a_9 dsense_xs3a_9 0 outp 0 1
xsense_xs3a_9 dsense_xs3a_9 xdut.xs3a.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3b_6 dsense_xs3b_6 0 outn 0 1
xsense_xs3b_6 dsense_xs3b_6 xdut.xs3b.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3b_7 dsense_xs3b_7 0 outp 0 1
xsense_xs3b_7 dsense_xs3b_7 xdut.xs3b.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3b_8 dsense_xs3b_8 0 outn 0 1
xsense_xs3b_8 dsense_xs3b_8 xdut.xs3b.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3b_9 dsense_xs3b_9 0 outp 0 1
xsense_xs3b_9 dsense_xs3b_9 xdut.xs3b.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3c_6 dsense_xs3c_6 0 outn 0 1
xsense_xs3c_6 dsense_xs3c_6 xdut.xs3c.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3c_7 dsense_xs3c_7 0 outp 0 1
xsense_xs3c_7 dsense_xs3c_7 xdut.xs3c.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3c_8 dsense_xs3c_8 0 outn 0 1
xsense_xs3c_8 dsense_xs3c_8 xdut.xs3c.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3c_9 dsense_xs3c_9 0 outp 0 1
xsense_xs3c_9 dsense_xs3c_9 xdut.xs3c.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3d_6 dsense_xs3d_6 0 outn 0 1
xsense_xs3d_6 dsense_xs3d_6 xdut.xs3d.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3d_7 dsense_xs3d_7 0 outp 0 1
xsense_xs3d_7 dsense_xs3d_7 xdut.xs3d.vbp_loc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8
esense_xs3d_8 dsense_xs3d_8 0 outn 0 1
xsense_xs3d_8 dsense_xs3d_8 xdut.xs3d.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
esense_xs3d_9 dsense_xs3d_9 0 outp 0 1
xsense_xs3d_9 dsense_xs3d_9 xdut.xs3d.pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4

* replica input bypass, off until the last operating point
ilimit xdut.ia_src xdut.ia_snk dc 0

.control

* tails at x = 0
op
let tails = vector(8)
let tails[0] = v(xdut.xrep.tail)
let tails[1] = v(xdut.xs1.tail)
let tails[2] = v(xdut.xs2a.tail)
let tails[3] = v(xdut.xs2b.tail)
let tails[4] = v(xdut.xs3a.tail)
let tails[5] = v(xdut.xs3b.tail)
let tails[6] = v(xdut.xs3c.tail)
let tails[7] = v(xdut.xs3d.tail)
let tail_vds_min_v = vecmin(tails)
echo "tail_vds_min_v = $&tail_vds_min_v"

* output common mode of every stage
let errors = vector(4)
let errors[0] = abs((v(xdut.s1p) + v(xdut.s1n)) / 2 - v(vcm))
let errors[1] = abs((v(xdut.s2p) + v(xdut.s2n)) / 2 - v(vcm))
let errors[2] = abs((v(outp) + v(outn)) / 2 - v(vcm))
let errors[3] = abs((v(xdut.rep_outp) + v(xdut.rep_outn)) / 2 - v(vcm))
let error_x0 = vecmax(errors)
let vgain_x0_v = v(xdut.vgain)
echo "vgain_x0_v = $&vgain_x0_v"

* V_SD margin of every PMOS load
* ngspice reports the PMOS V_DS and V_DSAT as magnitudes in this kit, so
* both are taken as abs() to hold for either sign.
let margins = vector(32)
let margins[0] = abs(@m.xsense_xrep_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xrep_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[1] = abs(@m.xsense_xrep_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xrep_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[2] = abs(@m.xsense_xrep_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xrep_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xsense_xrep_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xrep_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[4] = abs(@m.xsense_xs1_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs1_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[5] = abs(@m.xsense_xs1_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs1_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[6] = abs(@m.xsense_xs1_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs1_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[7] = abs(@m.xsense_xs1_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs1_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[8] = abs(@m.xsense_xs2a_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2a_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[9] = abs(@m.xsense_xs2a_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2a_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[10] = abs(@m.xsense_xs2a_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2a_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[11] = abs(@m.xsense_xs2a_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2a_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[12] = abs(@m.xsense_xs2b_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2b_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[13] = abs(@m.xsense_xs2b_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2b_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[14] = abs(@m.xsense_xs2b_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2b_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[15] = abs(@m.xsense_xs2b_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2b_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[16] = abs(@m.xsense_xs3a_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3a_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[17] = abs(@m.xsense_xs3a_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3a_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[18] = abs(@m.xsense_xs3a_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3a_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[19] = abs(@m.xsense_xs3a_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3a_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[20] = abs(@m.xsense_xs3b_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3b_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[21] = abs(@m.xsense_xs3b_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3b_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[22] = abs(@m.xsense_xs3b_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3b_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[23] = abs(@m.xsense_xs3b_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3b_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[24] = abs(@m.xsense_xs3c_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3c_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[25] = abs(@m.xsense_xs3c_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3c_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[26] = abs(@m.xsense_xs3c_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3c_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[27] = abs(@m.xsense_xs3c_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3c_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[28] = abs(@m.xsense_xs3d_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3d_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[29] = abs(@m.xsense_xs3d_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3d_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[30] = abs(@m.xsense_xs3d_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3d_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[31] = abs(@m.xsense_xs3d_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3d_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_margin_x0 = vecmin(margins)

* x = 1
alter vctrl dc = 1.0
op
let errors = vector(4)
let errors[0] = abs((v(xdut.s1p) + v(xdut.s1n)) / 2 - v(vcm))
let errors[1] = abs((v(xdut.s2p) + v(xdut.s2n)) / 2 - v(vcm))
let errors[2] = abs((v(outp) + v(outn)) / 2 - v(vcm))
let errors[3] = abs((v(xdut.rep_outp) + v(xdut.rep_outn)) / 2 - v(vcm))
let error_x1 = vecmax(errors)
let cm_error_max_mv = 500 * (op1.error_x0 + error_x1 + abs(op1.error_x0 - error_x1))
echo "cm_error_max_mv = $&cm_error_max_mv"
let vgain_x1_v = v(xdut.vgain)
echo "vgain_x1_v = $&vgain_x1_v"

let margins = vector(32)
let margins[0] = abs(@m.xsense_xrep_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xrep_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[1] = abs(@m.xsense_xrep_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xrep_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[2] = abs(@m.xsense_xrep_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xrep_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xsense_xrep_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xrep_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[4] = abs(@m.xsense_xs1_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs1_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[5] = abs(@m.xsense_xs1_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs1_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[6] = abs(@m.xsense_xs1_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs1_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[7] = abs(@m.xsense_xs1_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs1_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[8] = abs(@m.xsense_xs2a_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2a_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[9] = abs(@m.xsense_xs2a_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2a_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[10] = abs(@m.xsense_xs2a_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2a_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[11] = abs(@m.xsense_xs2a_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2a_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[12] = abs(@m.xsense_xs2b_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2b_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[13] = abs(@m.xsense_xs2b_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs2b_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[14] = abs(@m.xsense_xs2b_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2b_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[15] = abs(@m.xsense_xs2b_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs2b_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[16] = abs(@m.xsense_xs3a_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3a_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[17] = abs(@m.xsense_xs3a_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3a_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[18] = abs(@m.xsense_xs3a_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3a_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[19] = abs(@m.xsense_xs3a_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3a_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[20] = abs(@m.xsense_xs3b_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3b_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[21] = abs(@m.xsense_xs3b_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3b_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[22] = abs(@m.xsense_xs3b_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3b_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[23] = abs(@m.xsense_xs3b_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3b_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[24] = abs(@m.xsense_xs3c_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3c_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[25] = abs(@m.xsense_xs3c_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3c_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[26] = abs(@m.xsense_xs3c_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3c_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[27] = abs(@m.xsense_xs3c_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3c_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[28] = abs(@m.xsense_xs3d_6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3d_6.msky130_fd_pr__pfet_01v8[vdsat])
let margins[29] = abs(@m.xsense_xs3d_7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsense_xs3d_7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[30] = abs(@m.xsense_xs3d_8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3d_8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[31] = abs(@m.xsense_xs3d_9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_xs3d_9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_margin_x1 = vecmin(margins)
let load_margin_min_v = min(op1.load_margin_x0, load_margin_x1)
echo "load_margin_min_v = $&load_margin_min_v"

* servo output limit
* A current from ia_src to ia_snk takes the replica input away, so no gain
* reaches the target and vgain runs to its limit.
alter ilimit dc = 20u
op
let vgain_limit_v = v(xdut.vgain)
echo "vgain_limit_v = $&vgain_limit_v"
let vgain_margin_mv = 1000 * (vgain_limit_v - op2.vgain_x1_v)
echo "vgain_margin_mv = $&vgain_margin_mv"

* V-to-I followers at x = 1
setplot op2
let follower = vector(2)
let follower[0] = v(xdut.xgen.ictrl_d) - v(xdut.xgen.vc_src)
let follower[1] = v(xdut.xgen.iref_d) - v(xdut.xgen.vr_src)
let follower_vds_min_v = vecmin(follower)
echo "follower_vds_min_v = $&follower_vds_min_v"
.endc
.end
