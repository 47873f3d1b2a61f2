Output trim dead zone and a reach that counted a switched-off chain
===================================================================

The output trim fed 24 nA a code into the replica's outputs on both sides of
the centre. Below about code 140 at tt and code 200 at ss_cold the DAC
current alone lifted the replica's output above its target, the servo sat on
its lower clamp and the cascodes were off. At ``x = 0`` with the input trim
at 512 the gain went from -3.7 dB at code 512 to -20.1 dB at code 320,
-44.0 dB at code 192 and -126.9 dB at code 128 at tt, and to -143.5 dB at
code 192 at ss_cold. The step grew from 0.06 dB a code at the centre to
0.46 dB a code at codes 160 to 192 (tt). ``trim_reach`` took the downward
reach as the gain at code 512 minus the gain at code 0, so it counted
130.9 dB at tt, 155.1 dB at ss_cold and 112.9 dB at ff_hot from a chain that
was off, and passed (schematic with the extracted core, commit 796ee98).

The trim current is a copy of the generator's ``vref`` current, so it holds
over temperature, while ``V_b`` rises with temperature. The chain was
switched off between 288 and 320 codes below the centre at ss_cold and
between 256 and 288 at ff_cold, while the need of 16.4 dB down at ``x = 0`` takes 250 codes at ss_hot and the
need of 16.4 dB up takes 451 codes at ss_hot (sweeps of the output code at
commit 796ee98). No linear DAC serves both directions, because the upward
move is compressed and the downward one expands towards the clamp.

Fix: each DAC has two gate lines with their own diodes, and the caller sets
each line's unit. The output trim has 24 nA a code below the centre and
48 nA above it, so its downward full scale is half of what it was and its
upward full scale is unchanged. The input trim has 6.0 nA a code from code
256 up and 14 nA below it (note on the carries under mismatch). The bench
now reads ``vgain`` at every point, measures both servo clamps on a second
servo whose replica outputs are forced 5 mV apart either way, and prints no
margin if any point is within 50 mV of a clamp, so the row fails.

The first DAC with these lines (31 segments, commit b2f1514) gave margins of
1.15 dB at ss_hot to 10.15 dB at ff_cold. The DAC of three segment bits that
replaced it gives the margins below (``signoff sim`` of ``trim_reach`` at
commit 098fb11, schematic with the extracted core). The room to a clamp is
the smallest distance of ``vgain`` from either clamp over the five points
read.

========= =========== ========= ========== =========== ==============
Corner    Output down Output up Input down Margin      Room to clamp
========= =========== ========= ========== =========== ==============
tt        25.32 dB    21.68 dB  28.68 dB   4.68 dB     376 mV
ss_cold   41.14 dB    25.83 dB  32.92 dB   8.92 dB     345 mV
ss_hot    17.46 dB    18.13 dB  25.18 dB   1.06 dB     284 mV
ff_cold   47.04 dB    26.61 dB  34.27 dB   10.21 dB    304 mV
ff_hot    19.00 dB    18.88 dB  25.80 dB   1.80 dB     329 mV
========= =========== ========= ========== =========== ==============

The input trim's downward move is 3.5 dB to 4.3 dB smaller than with the
31-segment DAC, because its finer step near the centre leaves less current
for the coarse quarter. The margin at ss_hot is set by the output trim's
downward move (1.06 dB), with the input trim's at 1.18 dB.
