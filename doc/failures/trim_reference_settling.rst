Trim DAC references that settle after hundreds of microseconds
==============================================================

A trimmed part powered up at its untrimmed gain for hundreds of
microseconds. Every transient testbench ran the DACs at code 512, where the
differential output is zero whether the references have settled or not, so
``powerup`` gave 19.948 dB and 19.947 dB at 79 us with the input trim at 400
and 640, while ``law`` at the same codes gave 14.3 dB and 27.4 dB at
``x = 1/2`` in steady state. In a 2 ms transient after the same supply ramp
(input code 640, output code 314, no signal) ``vgain`` was 1.126 V at 80 us
and settled at 1.087 V only after about 500 us at tt, and after about 1 ms at
ss_cold (schematic with the extracted core, commit 796ee98).

The input DAC's reference was 96 nA into a diode of 16 units, whose gate
line carried the 1039 units of the array and the centre sinks' copy. The
gate line is coupled to ``vdd`` through the gate capacitance of all of them,
so it rose with the supply ramp and then had to fall by the diode's V_SG,
about 1.5 V at 6 nA a unit, at 96 nA. In the DAC alone (input trim at code
640, ideal trim current ramped with the supply, tt) the output was below
0.1 % of its final value until 210 us, 58 % at 360 us and 99.3 % at 510 us
(commit 796ee98, schematic).

Fix: each DAC has two gate lines, each with its own reference diode that
carries a large share of the line's own load, so the line recovers soon
after the supply ramp. The first such DAC had
256-unit diodes on lines of 512 units (commits b2f1514 to 0a8c988). The DAC
of three segment bits that replaced it has units of w=2 l=20 and diodes of
96 and 480 units on the input trim's lines (14 nA and 6.0 nA a unit) and of
128 units on the output trim's (24 nA and 48 nA). Each diode carries about a
quarter to a half of its line's units, and the caller sinks its current
from 14 to 64 fingers of the generator's 96 nA copy. The trims' currents
remain copies of the generator's ``vref`` current.

The row ``trim_settle`` holds the tone gain of a trimmed part at 79 us after
the supply ramp within 0.2 dB of its settled gain at the same codes, at the
extreme code pairs found at test. The tone is 1 mVppd, because pair 2 sets
up to 41 dB at mid control at ss_cold, where 4 mVppd compressed the tone by
0.2 dB against the small-signal ``ac`` gain (commit 136a7aa). With the
present DACs the pairs are input 287 with output 187 and input 774 with
output 619, the extremes of 30 samples of ``law_trimmed`` at tt (commit
f2bf659). The row at the corners is listed below (``signoff sim`` of the
``trim_settle`` testbench at commit f2bf659, schematic with the extracted
core).

========= ========== ========== ==================
Corner    Pair 1     Pair 2     Gain of pair 2
========= ========== ========== ==================
tt        0.0002 dB  0.0006 dB  33.9 dB
ss_cold   0.025 dB   0.045 dB   38.1 dB
ss_hot    0.0020 dB  0.0016 dB  31.3 dB
ff_cold   0.0001 dB  0.0047 dB  38.5 dB
ff_hot    0.0000 dB  0.0002 dB  31.6 dB
========= ========== ========== ==================
