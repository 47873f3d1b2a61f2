Output trim dead zone and a reach that counted a switched-off chain
==================================================================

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

Fix: the two halves of the DAC have their own gate lines, and the caller sets
each half's unit. The input trim keeps 6.0 nA on both. The output trim has
12 nA a code below the centre and 24 nA above it, so its downward full scale
is half of what it was and its upward full scale is unchanged. The bench now
reads ``vgain`` at every point, measures both servo clamps on a second servo
whose replica outputs are forced 5 mV apart either way, and prints no margin
if any point is within 50 mV of a clamp, so the row fails.

The ``trim_reach`` testbench then gives the margins below (commit b2f1514,
schematic with the extracted core). The lowest room to a clamp is the
smallest distance of ``vgain`` from either clamp over the five points read.

========= =========== ========= ========== =========== ==============
Corner    Output down Output up Input down Margin      Room to clamp
========= =========== ========= ========== =========== ==============
tt        25.17 dB    21.65 dB  32.46 dB   5.25 dB     377 mV
ss_cold   40.17 dB    25.74 dB  37.10 dB   9.34 dB     350 mV
ss_hot    17.55 dB    18.23 dB  28.66 dB   1.15 dB     283 mV
ff_cold   46.36 dB    26.55 dB  38.56 dB   10.15 dB    308 mV
ff_hot    19.01 dB    18.90 dB  29.26 dB   2.50 dB     327 mV
========= =========== ========= ========== =========== ==============

The same testbench at tt on the netlist written by its generator gave the
same figures, a margin of 5.25 dB with 377 mV of room to a clamp
(``signoff sim`` at commit 0a8c988, schematic with the extracted core). The
other corners were not run again, because the circuit has not changed since
commit b2f1514.

