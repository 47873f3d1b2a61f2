doogain input noise at full gain

.include bench/chain.inc

.control
alter vctrl dc = 1.0
noise v(outp, outn) vsp lin 1 5e6 5e6
setplot noise1
let input_nv_rthz = 1e9 * mean(inoise_spectrum)
echo "input_nv_rthz = $&input_nv_rthz"
.endc
.end
