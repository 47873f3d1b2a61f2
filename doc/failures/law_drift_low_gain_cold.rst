Gain at the low end rises at -40 C
==================================

The drift bench at ss and 1.62 V gives 2.25 dB, against the specification's
1.5 dB. The worst point is ``x = 0``, where the chain reads -0.08 dB at -40 C
and -2.33 dB at 27 C, while the generator's ratio ``I_B/I_A`` alone moves the
other way, from -0.04 dB to -0.50 dB in chain terms (``signoff sim`` of the
drift bench and of a generator probe at ss_cold, schematic).

Analysis
--------

At ``x = 0`` every cell works with its input pair in deep triode, so its gain
follows the pair's V_DS closely. The replica sees about 125 mV on its input
there and the signal cells only small signal. At tt the replica's large-signal
gain is 1.9 dB (chain terms) above a small-signal cell, and that difference
changes with temperature.

Attempts
--------

The replica input and target were scaled down together, keeping R_b/R_a, to
see how much of the drift the large-signal effect carries.

=============================  ================  =============  =================
Replica resistors              drift, ss 1.62 V  law error, tt  gain at x = 0, tt
=============================  ================  =============  =================
full length (plan, 125 mV in)  2.25 dB           0.44 dB        -3.66 dB
half length                    1.80 dB           0.29 dB        -2.51 dB
quarter length                 1.59 dB           0.25 dB        -2.14 dB
=============================  ================  =============  =================

Even at a quarter of the input the row is missed, so a second difference
between the replica and a signal cell at ``x = 0`` and -40 C remains and is
not yet found. Both attempts were undone, because a smaller target voltage
makes the servo and replica offsets a larger share of the gain. The row stays
open in ``signoff/pending``.

Resolution
----------

The second difference was in the generator, not in the replica. The I_A sink
that feeds the lower half of R_a ran short of headroom at ss and -40 C, so
the replica's input fell at cold, and the control V-to-I lost its gain near
``x = 0`` when hot (see the notes on the I_A sink and on the V-to-I load).
With both repaired and the replica resistors at full length, the drift bench
gives 0.19 dB at ss and 1.62 V.
