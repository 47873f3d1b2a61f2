doogain -3 dB bandwidth at the nine control points

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames

let k = 0
while k < 9
  alter vctrl dc = k / 8
  ac dec 20 1e6 2e9
  let mag_db = db(v(outp) - v(outn))
  set index = "$&k"
  wrdata bw_{$index}.dat mag_db
  destroy
  let k = k + 1
end
.endc
.end
