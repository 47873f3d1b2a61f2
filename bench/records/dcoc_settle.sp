doogain output offset settling after power-up and after a gain step

.include netlist/expgen.spice
.include netlist/doogain.spice

* supply and references ramp together over 10 us at x = 0
* vctrl steps to 1.0 V at 2 ms and back to 0 V at 2.5 ms, 100 ns edges
vdd   vdd   0 pwl(0 0 10u {vdd})
vref  vref  0 pwl(0 0 10u 1.0)
vctrl vctrl 0 pwl(0 0 2m 0 2.0001m 1.0 2.5m 1.0 2.5001m 0)

* 200 ohm differential source at vcm with +10 mV of driver offset
ecm   cm    0 vcm 0 1
vsp   sp    cm  dc 5m
vsn   cm    sn  dc 5m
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

.control
save outp outn
tran 100n 4.5m 0 100n uic
let vout = v(outp) - v(outn)

* final values at x = 0, before the step up and at the end
meas tran final_powerup_v avg vout from=1.9m to=2m
meas tran final_step_v    avg vout from=4.4m to=4.5m
meas tran held_x1_v       avg vout from=2.4m to=2.5m

* last exit from 5 mV and 1 mV bands about each final value
let error_powerup = abs(vout - final_powerup_v)
let error_step    = abs(vout - final_step_v)
meas tran exit_powerup    when error_powerup=5m fall=last from=0 to=2m
meas tran exit_step       when error_step=5m    fall=last from=2.5m to=4.5m
meas tran exit_powerup_1m when error_powerup=1m fall=last from=0 to=2m
meas tran exit_step_1m    when error_step=1m    fall=last from=2.5m to=4.5m
meas tran peak_step_v     max error_step from=2.5m to=4.5m
meas tran peak_powerup_v  max error_powerup from=10u to=2m

let powerup_settle_us    = 1e6 * (exit_powerup - 10u)
let step_settle_us       = 1e6 * (exit_step - 2.5m)
let powerup_settle_1m_us = 1e6 * (exit_powerup_1m - 10u)
let step_settle_1m_us    = 1e6 * (exit_step_1m - 2.5m)
let step_peak_mv         = 1000 * peak_step_v
let powerup_peak_mv      = 1000 * peak_powerup_v
let final_powerup_mv  = 1000 * final_powerup_v
let final_step_mv     = 1000 * final_step_v
let held_x1_mv        = 1000 * held_x1_v
echo "final_powerup_mv = $&final_powerup_mv"
echo "final_step_mv = $&final_step_mv"
echo "held_x1_mv = $&held_x1_mv"
echo "powerup_settle_us = $&powerup_settle_us"
echo "step_settle_us = $&step_settle_us"
echo "powerup_settle_1m_us = $&powerup_settle_1m_us"
echo "step_settle_1m_us = $&step_settle_1m_us"
echo "step_peak_mv = $&step_peak_mv"
echo "powerup_peak_mv = $&powerup_peak_mv"
.endc
.end
