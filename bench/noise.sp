doogain input noise at full gain

.include netlist/expgen.spice
.include netlist/doogain.spice

* supply and references
vdd   vdd   0 {vdd}
vref  vref  0 1.0
vctrl vctrl 0 0.5

* 200 ohm differential source at vcm
ecm   cm    0 vcm 0 1
vsp   sp    cm  dc 0 ac 0.5 sin(0 0 5e6)
vsn   cm    sn  dc 0 ac 0.5 sin(0 0 5e6)
rsp   sp    inp 100
rsn   sn    inn 100

* device and output loads
xdut  vdd 0 inp inn outp outn vctrl vref vcm doogain
clp   outp  0 0.5p
cln   outn  0 0.5p

.control
alter vctrl dc = 1.0
noise v(outp, outn) vsp lin 1 5e6 5e6
setplot noise1
let input_nv_rthz = 1e9 * mean(inoise_spectrum)
echo "input_nv_rthz = $&input_nv_rthz"
.endc
.end
