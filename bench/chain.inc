* --------------------------------------------------------------------------
* chain.inc   Supply, 200 ohm source and loads of the chain
* --------------------------------------------------------------------------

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
.include bench/trim_codes.inc
xdut  vdd 0 inp inn outp outn vctrl vref vcm
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9
+ to0 to1 to2 to3 to4 to5 to6 to7 to8 to9
+ doogain
clp   outp  0 0.5p
cln   outn  0 0.5p
