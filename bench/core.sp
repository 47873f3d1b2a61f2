core: span of the generator ratio I_B/I_A from x = 0 to x = 1
* --------------------------------------------------------------------------
* core.sp   Generator current ratio span on the drawn core
* --------------------------------------------------------------------------

.include netlist/bias.spice
.include netlist/ptat.spice
.include netlist/expgen.spice

* supply, reference and control
vdd   vdd   0 {vdd}
vref  vref  0 1.00
vctrl vctrl 0 0

* bias and generator
xbias vdd 0 vref vcm vbn vbp bias
xgen  vdd 0 vctrl vref vbn vbp ia_src ia_snk ib_src1 ib_src2 itrim expgen
vtrim itrim 0 0.6

* ---- servo input networks ------------------------------------------------
* R_a and R_b as in the servo, one resistor for each string, with the
* replica's outputs held at vcm -/+ 75 mV, half the settled target each side.
* The ammeters read I_A and I_B.
via   ia_src  ra_top 0
xrau  ra_top  vcm    0 sky130_fd_pr__res_high_po w=2.85 l=57.2
xral  vcm     ra_bot 0 sky130_fd_pr__res_high_po w=2.85 l=57.2
vian  ra_bot  ia_snk 0
vib1  ib_src1 rb_top 0
xrb   rb_top  outn   0 sky130_fd_pr__res_high_po w=2.85 l=105.6
vib2  ib_src2 rf_top 0
xrf   rf_top  outp   0 sky130_fd_pr__res_high_po w=2.85 l=4.4
eoutn outn_cm 0      vcm 0 1
voutn outn_cm outn   0.075
eoutp outp_cm 0      vcm 0 1
voutp outp    outp_cm 0.075

.control
* x = 0
op
let ia_x0 = i(via)
let ratio_x0 = i(vib1) / i(via)

* x = 1
alter vctrl dc = 1.00
op
let ia_x1 = i(via)
let ratio_x1 = i(vib1) / i(via)

* figures
let span_db = 60 * log10(ratio_x1 / op1.ratio_x0)
let ia_x0_ua = 1e6 * op1.ia_x0
let ia_x1_ua = 1e6 * ia_x1
let ib_ua = 1e6 * i(vib1)
echo "ia_x0_ua = $&ia_x0_ua"
echo "ia_x1_ua = $&ia_x1_ua"
echo "ib_ua = $&ib_ua"
echo "span_db = $&span_db"
.endc
.end
