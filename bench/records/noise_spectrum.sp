doogain input noise spectrum at full gain

.include bench/chain.inc

.control
set wr_singlescale
set wr_vecnames

alter vctrl dc = 1.0
noise v(outp, outn) vsp dec 10 100e3 200e6
setplot noise1
let input_nv_rthz = 1e9 * inoise_spectrum
wrdata noise_spectrum.dat input_nv_rthz

noise v(outp, outn) vsp lin 1 5e6 5e6
setplot noise3
let input_5mhz_nv_rthz = 1e9 * mean(inoise_spectrum)
echo "input_5mhz_nv_rthz = $&input_5mhz_nv_rthz"
.endc
.end
