* --------------------------------------------------------------------------
* trim_dac_out.spice   Segmented output trim DAC, coarse above 512
* --------------------------------------------------------------------------
* Written by tools/trim_dac_netlist.py (make trim-dac). Edit the script,
* not this file.

.subckt trim_dac_out vdd vss ref refu outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9

* reference diodes
xmr    ref    ref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=256 l=20 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2
xmru   refu   refu   vdd    vdd  sky130_fd_pr__pfet_01v8 w=256 l=20 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2

* segments, 64 units each
xms1   s1     ref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xms2   s2     ref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xms3   s3     ref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xms4   s4     ref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xms5   s5     refu   vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xms6   s6     refu   vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xms7   s7     refu   vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1

* binary set of the seven low bits
* Its gate line follows the segment being filled, ref below code 512 and
* refu from there up. A gate line sits 0.4 V to 0.8 V above vss at 1.62 V,
* where a lone pass device barely conducts, so each side is a transmission
* gate.
xmglp  gate   t4     ref    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgln  gate   tb4    ref    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgup  gate   tb4    refu   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgun  gate   t4     refu   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb0   b0     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1   b1     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=20 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmb2   b2     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=20 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmb3   b3     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=20 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xmb4   b4     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=32 l=20 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xmb5   b5     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=64 l=20 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xmb6   b6     gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1

* steering switches
* A segment steers between the outputs, so it moves the difference by
* twice its units. A clear low bit sends its current to vss rather than to
* outn, because the binary set changes lines at the split and its idle
* current would step outn there.
xsp1   outp   tb1    s1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1   outn   t1     s1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2   outp   tb2    s2     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2   outn   t2     s2     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3   outp   tb3    s3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3   outn   t3     s3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4   outp   tb4    s4     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4   outn   t4     s4     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5   outp   tb5    s5     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn5   outn   t5     s5     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp6   outp   tb6    s6     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn6   outn   t6     s6     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp7   outp   tb7    s7     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn7   outn   t7     s7     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp0   outp   db0    b0     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0   vss    d0     b0     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1   outp   db1    b1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1   vss    d1     b1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2   outp   db2    b2     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2   vss    d2     b2     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3   outp   db3    b3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3   vss    d3     b3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4   outp   db4    b4     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4   vss    d4     b4     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp5   outp   db5    b5     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5   vss    d5     b5     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp6   outp   db6    b6     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn6   vss    d6     b6     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thermometer decoder of d7 to d9
xpo2_1a mo2_1  d8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpo2_1b o2_1b  d7     mo2_1  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno2_1a o2_1b  d8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xno2_1b o2_1b  d7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2_1 o2_1   o2_1b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2_1 o2_1   o2_1b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa2_3a a2_3b  d8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2_3b a2_3b  d7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna2_3a a2_3b  d8     ma2_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2_3b ma2_3  d7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpj2_3 a2_3   a2_3b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnj2_3 a2_3   a2_3b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpo3_1a mo3_1  d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpo3_1b tb1    o2_1   mo3_1  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno3_1a tb1    d9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xno3_1b tb1    o2_1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3_1 t1     tb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni3_1 t1     tb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpo3_2a mo3_2  d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpo3_2b tb2    d8     mo3_2  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno3_2a tb2    d9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xno3_2b tb2    d8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3_2 t2     tb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni3_2 t2     tb2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpo3_3a mo3_3  d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpo3_3b tb3    a2_3   mo3_3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno3_3a tb3    d9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xno3_3b tb3    a2_3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3_3 t3     tb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni3_3 t3     tb3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa3_5a tb5    d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa3_5b tb5    o2_1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna3_5a tb5    d9     ma3_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3_5b ma3_5  o2_1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpj3_5 t5     tb5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnj3_5 t5     tb5    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa3_6a tb6    d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa3_6b tb6    d8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna3_6a tb6    d9     ma3_6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3_6b ma3_6  d8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpj3_6 t6     tb6    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnj3_6 t6     tb6    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa3_7a tb7    d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa3_7b tb7    a2_3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna3_7a tb7    d9     ma3_7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3_7b ma3_7  a2_3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpj3_7 t7     tb7    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnj3_7 t7     tb7    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt4   tb4    d9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnt4   tb4    d9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu4   t4     tb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnu4   t4     tb4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low-bit inverters
xpd0   db0    d0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd0   db0    d0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1   db1    d1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd1   db1    d1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2   db2    d2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd2   db2    d2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3   db3    d3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd3   db3    d3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4   db4    d4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd4   db4    d4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5   db5    d5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd5   db5    d5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd6   db6    d6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd6   db6    d6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* centre sinks
* At code 512 the lower four segments feed outp and the upper three outn.
* The sinks null both outputs there, and their mismatch is one more offset
* for the trim to absorb.
xmc    cp     ref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xmd    cp     cp     vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=64 ad=9.28 as=9.28 pd=101.1 ps=101.1
xmkp   outp   cp     vss    vss  sky130_fd_pr__nfet_01v8 w=128 l=8 nf=256 ad=37.12 as=37.12 pd=404.5 ps=404.5
xmcu   cu     refu   vdd    vdd  sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xmdu   cu     cu     vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=64 ad=9.28 as=9.28 pd=101.1 ps=101.1
xmkn   outn   cu     vss    vss  sky130_fd_pr__nfet_01v8 w=96 l=8 nf=192 ad=27.84 as=27.84 pd=303.4 ps=303.4
.ends trim_dac_out
