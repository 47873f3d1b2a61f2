doogain third harmonic at 300 mVppd out and 20 dB

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames

* input amplitude for 300 mVppd out at x = 1/2
alter vctrl dc = 0.5
ac lin 1 5e6 5e6
let amplitude = 0.075 / mag(v(outp) - v(outn))
alter @vsp[sin] = [ 0 $&amplitude 5e6 ]
alter @vsn[sin] = [ 0 $&amplitude 5e6 ]

* five periods after 0.4 us
tran 1n 1.4u 0.4u 1n
linearize
let vout = v(outp) - v(outn)
let vin  = v(sp) - v(sn)
wrdata hd3.dat vout vin
.endc
.end
