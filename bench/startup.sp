doogain self-biased currents after a supply ramp
* --------------------------------------------------------------------------
* startup.sp   Self-biased currents after a supply ramp
* --------------------------------------------------------------------------

.include netlist/expgen.spice

* supply, reference and control ramp together over 10 us
vdd   vdd   0 pwl(0 0 10u {vdd})
vref  vref  0 pwl(0 0 10u 1.0)
vctrl vctrl 0 pwl(0 0 10u 0.5)

* separate supply branches, so each block's current can be read
vsbias vdd vdd_bias 0
vsgen  vdd vdd_gen  0
xbias vdd_bias 0 vref vcm vbn vbp bias
xgen  vdd_gen  0 vctrl vref vbn vbp src snk src src trim expgen

* generator outputs held near the replica's levels
vsrc src 0 0.15
vsnk snk 0 0.9
vtrim trim 0 0.6

* reference probe, one vbp unit into a grounded drain
xprobe probe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
vprobe probe 0 0

* The same harness on a steady supply gives the final currents. A block
* that stays off settles too, so the ramped currents must end on these.
vdd_dc   dc_vdd   0 {vdd}
vref_dc  dc_vref  0 1.0
vctrl_dc dc_vctrl 0 0.5
vsbias_dc dc_vdd dc_vdd_bias 0
vsgen_dc  dc_vdd dc_vdd_gen  0
xbias_dc dc_vdd_bias 0 dc_vref dc_vcm dc_vbn dc_vbp bias
xgen_dc  dc_vdd_gen  0 dc_vctrl dc_vref dc_vbn dc_vbp src snk src src trim expgen
xprobe_dc dc_probe dc_vbp dc_vdd dc_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
vprobe_dc dc_probe 0 0

* Gear integration, because the trapezoidal rule left a 1 uA step-to-step
* ringing on the generator's supply current at ss_cold while every node was
* settled to a few uV.
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* fixed step limit, so the settling tail is resolved the same at every corner
tran 20n 60u 0 20n
let iref  = i(vprobe)
let ibias = i(vsbias)
let igen  = i(vsgen)
let last  = length(time) - 1
let miss_ref  = abs(iref[last] / i(vprobe_dc)[last] - 1)
let miss_bias = abs(ibias[last] / i(vsbias_dc)[last] - 1)
let miss_gen  = abs(igen[last] / i(vsgen_dc)[last] - 1)
print miss_ref miss_bias miss_gen

* no table unless every block came up, so a block left off fails the row
if miss_ref < 0.01 & miss_bias < 0.01 & miss_gen < 0.01
  wrdata startup.dat iref ibias igen
else
  echo "startup: a current ends more than 1 % from its steady-supply value"
end
echo "ramp_end_us = 10"
.endc
.end
