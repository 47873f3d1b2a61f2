doogain third harmonic against output level at 20 dB

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames

alter vctrl dc = 0.5
ac lin 1 5e6 5e6
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain)
echo "gain_db = $&gain_db"

* output levels in mVppd, one table each
foreach level 100 200 300 400 600 800
  let amplitude = $level / 4000 / ac1.gain
  alter @vsp[sin] = [ 0 $&amplitude 5e6 ]
  alter @vsn[sin] = [ 0 $&amplitude 5e6 ]
  tran 1n 1.4u 0.4u 1n
  linearize
  let vout = v(outp) - v(outn)
  let vin  = v(sp) - v(sn)
  wrdata hd3_{$level}.dat vout vin
end
.endc
.end
