Gain cell CMFB phase margin at ff, -40 C
========================================

The ``cmfb_loop`` testbench (``signoff sim`` at each corner, schematic) gave
the fast CMFB loop of ``gain_cell`` 44.9 deg of phase margin at ff, -40 C and
54 deg at tt, with crossovers from 13 to 55 MHz. The row needs 45 deg at every
corner, and the design target is 60 deg at tt.

Cause
-----

The trimmed loads M8 and M9 were six times the CMFB output diode M14, so the
gates on ``pcm`` came to about 0.3 pF against 46 uS from M14 at tt. That pole
sat near 25 MHz, inside the fast loop's crossover. The slow path was also
closer to the fast one than its integrator suggested. Cut at the trimmed
loads, the loop gain rose to 27 dB near 9 MHz at ff, 85 C, where the slow loop
on its own came close to 0 dB.

Fix
---

The slow path sets the DC point of the loads, so the fast path needs little
range. The changes are listed below.

- M8 and M9 are three times M14 (w=12 l=1), about 11 uA a side at tt. The
  fixed loads M6 and M7 grew to w=52 to carry the difference. The gate load on
  ``pcm`` fell to about 0.19 pF, and the fast crossover fell by about
  40 percent.
- The current copies M20 and M21 are w=1 l=8 (1/25 of each branch), and the
  mirror M22, M23 is w=0.5 l=8. The slow loop crosses over near 1 MHz, and the
  small mirror keeps its pole at ``cpy`` near 8 MHz. The longer devices also
  cut the output error that their V_DS difference leaves.
- CS is 0.72 pF (w=19 l=19) instead of 1 pF, which leaves the slow loop
  68 deg or more of margin.

The supply current of a cell is unchanged within 0.5 uA. The loop testbench now
cuts the slow path as well, at ``slw`` on the gate of M15 with the fast path
closed, and prints the lower of the two margins. Cut at ``pcm``, the fast loop
shows more than 90 deg at some corners, because the slow path still cancels
the loop gain below its own crossover.

The loop testbench gives the margins below (``signoff sim`` of ``cmfb_loop``
at each corner, schematic, worst of stage 1 and stage 3 at ``x = 0`` and
``x = 1``).

=========  =========  ==============  =========  ===============
Corner     Fast loop  Fast crossover  Slow loop  Slow crossover
=========  =========  ==============  =========  ===============
tt         79.6 deg   14 to 25 MHz    72.6 deg   1.35 MHz
ss_cold    96.7 deg   7.3 to 11 MHz   71.9 deg   1.07 MHz
ss_hot     109 deg    6.6 to 9.2 MHz  76.7 deg   0.79 MHz
ff_cold    70.5 deg   19 to 39 MHz    68.9 deg   2.0 MHz
ff_hot     82.7 deg   13 to 24 MHz    68.3 deg   1.7 MHz
=========  =========  ==============  =========  ===============

The chain testbench (1, 2 and 4 cells, 0.5 pF a side, see Gain cell CMFB out
of range at ss, -40 C) gives the figures below. The error is the output common mode less
``vcm``, the same at every stage and at every ``vgain`` from 1.0 V to 1.5 V
within 0.1 mV. The cell gain is that of stage 1 at 5 MHz.

=========  ========  ==========  ==========  =========
Corner     Error     Cell gain,  Cell gain,  -3 dB,
                     1.3 V       1.5 V       1.3 V
=========  ========  ==========  ==========  =========
tt         -2.0 mV   6.59        7.09        110 MHz
ss_cold    -3.0 mV   7.03        7.24        97 MHz
ss_hot     -3.7 mV   6.43        7.44        92 MHz
ff_cold    -1.4 mV   7.26        7.59        136 MHz
ff_hot     -2.5 mV   5.77        6.71        129 MHz
=========  ========  ==========  ==========  =========

The fast path is weaker, so a common-mode current step moves the output
further and settles more slowly. A 2 uA step into each output of stage 1 dips
the common mode by 71 mV at tt and 101 mV at ss, -40 C, against 53 mV and
66 mV before. After 190 ns, 10 mV and 30 mV of it remain, against 4 mV and
10 mV before.
