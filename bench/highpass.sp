doogain offset-loop high-pass corner at 40 dB

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames
alter vctrl dc = 1.0
ac dec 20 1e3 50e6
let mag_db = db(v(outp) - v(outn))
wrdata highpass.dat mag_db
.endc
.end
