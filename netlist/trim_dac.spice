* --------------------------------------------------------------------------
* trim_dac.spice   Ten-bit differential current trim DAC
* --------------------------------------------------------------------------

.subckt trim_dac vdd vss ref outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9

* reference diode, 16 units
* The caller sinks 16 unit currents from ref. A unit is w=2 l=8 in weak
* inversion, about 4 % current sigma, and the step at the mid-code carry has a
* sigma of about 0.9 LSB from the kit's threshold coefficient.
xmr  ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=16 ad=9.3 as=9.3 pd=65 ps=65

* binary-weighted sources
* Fingers of w=2 each, so every bit sits in the unit's model bin. Plain
* widths put the LSB at twice its share.
xms0  s0  ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1  s1  ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2  s2  ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3  s3  ref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xms4  s4  ref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xms5  s5  ref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.6 as=18.6 pd=128.6 ps=128.6
xms6  s6  ref vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=8 nf=64 ad=37.1 as=37.1 pd=256.6 ps=256.6
xms7  s7  ref vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=8 nf=128 ad=74.2 as=74.2 pd=512.6 ps=512.6
xms8  s8  ref vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=8 nf=256 ad=148 as=148 pd=1025 ps=1025
xms9  s9  ref vdd vdd sky130_fd_pr__pfet_01v8 w=1024 l=8 nf=512 ad=297 as=297 pd=2049 ps=2049

* steering switches
* A set bit sends its current to outp, a clear bit to outn, so the total
* never changes and the code moves only the difference. From bit 5 up the
* switches grow with the bit, to avoid a switch whose gate drive pushes its
* source device out of saturation at the slow corners, which showed as a
* 1 dB step at the mid-code carry.
xmp0  outp db0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0  outn d0  s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1  outp db1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1  outn d1  s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2  outp db2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2  outn d2  s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3  outp db3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3  outn d3  s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4  outp db4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4  outn d4  s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5  outp db5 s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5  outn d5  s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6  outp db6 s6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6  outn d6  s6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7  outp db7 s7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn7  outn d7  s7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp8  outp db8 s8 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn8  outn d8  s8 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp9  outp db9 s9 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn9  outn d9  s9 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit inverters
xip0  db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin0  db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1  db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1  db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2  db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2  db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3  db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3  db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4  db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4  db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip5  db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin5  db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip6  db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin6  db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip7  db7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin7  db7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip8  db8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin8  db8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip9  db9 d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin9  db9 d9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half-scale sinks
* 512 units from each output, so code 512 puts half a unit into outp and
* code 511 half a unit into outn. Their mismatch is one more offset for the
* trim to absorb.
xmc  cp  ref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=16 ad=9.3 as=9.3 pd=65 ps=65
xmd  cp  cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkp outp cp vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=32 ad=18.6 as=18.6 pd=129 ps=129
xmkn outn cp vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=32 ad=18.6 as=18.6 pd=129 ps=129
.ends trim_dac
