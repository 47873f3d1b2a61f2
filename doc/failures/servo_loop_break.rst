Servo loop gain read flat at 0 dB
=================================

The first servo loop bench opened the loop between the replica's ``rep_outp``
and the servo's ``rep_outp`` port, with a 1 GH inductor in series and the test
signal through a 1 F capacitor. At tt it read a loop gain of 0.0 dB at 1 kHz,
a crossover between 16 kHz and 29 kHz and a phase margin of 176 deg to 177 deg
at x = 0, 1/2 and 1.

The target node follows ``rep_outn`` through R_b, so the replica feeds the
servo through both outputs and the two paths carry about equal shares of the
loop gain. A break at ``rep_outp`` alone leaves the ``rep_outn`` path closed,
and the ratio it measures is T_p/(1 + T_n), close to 1 wherever the loop gain
is large.

Fix: the bench now opens the loop at the replica's ``vgain`` gate, which every
feedback path crosses and which is a pure capacitive load. A copy of the
replica on the same inputs stays on the servo side of the break, so the servo
still drives the replica's gate load. The same circuit then reads 57 dB to
61 dB at 1 kHz, a crossover of 0.69 MHz to 1.10 MHz and 82 deg to 85 deg of
phase margin at tt (``signoff sim`` of the servo_loop bench, schematic).
