Gain cell CMFB out of range at ss, -40 C
========================================

The chain of 1, 2 and 4 ``gain_cell`` instances held its output common mode
165 mV below ``vcm`` at ss, -40 C and 1.62 V, 76 mV below at ss, 85 C, and
22 mV below at tt (``signoff sim`` of the chain testbench, schematic). The
chain is DC-coupled, so every stage must sit within 20 mV of ``vcm``.

Cause
-----

At ss, -40 C a pfet_01v8 needs about 1.23 V of V_SG, so the CMFB output
``pcm`` must reach 0.39 V at 1.62 V. The CMFB pair (w=8 l=0.5) had its common
source at 0.36 V, and the operating point showed M11 at 7 mV of V_DS. The pair
was in triode and lost its gain. At the other corners the loop was
proportional, so the error was the trim current that the loads' V_SD at
1.62 V left to the CMFB branch, divided by the pair's transconductance. The
fast loop also had only 17 to 26 deg of phase margin at tt.

Fix
---

The changes are listed below.

- The CMFB pair is w=1 l=4, which drops its common source to about 0.22 V, so
  it stays in saturation at ss, -40 C.
- A slow path integrates the difference of the two CMFB branch currents on a
  1 pF MIM capacitor and sets the current of the fixed loads' diode. At DC the
  CMFB pair is balanced, so the output common mode sits on ``vcm`` whatever the
  loads' V_SD. The fast path through the trimmed loads still sets the loop's
  crossover.
- The local 10 uA diode branch of the fixed loads became the slow path, so the
  cell draws about 10 uA more than before.

The chain testbench drives the chain from a 200 ohm differential source at
``vcm`` into 0.5 pF a side. Its results are given below (``signoff sim`` at
each corner, schematic). The error is the output common mode of each stage
less ``vcm``, the same at all three stages and at every ``vgain`` from 1.0 V to
1.5 V within 0.2 mV. The cell gain is that of stage 1 at 5 MHz.

=========  ========  ==========  ==========  ==========  =========
Corner     Error     Cell gain,  Cell gain,  Chain gain  -3 dB,
                     1.3 V       1.5 V       1.3 V       1.3 V
=========  ========  ==========  ==========  ==========  =========
tt         -3.9 mV   6.60        7.10        49.2 dB     106 MHz
ss_cold    -5.0 mV   7.03        7.24        50.9 dB     93 MHz
ss_hot     -6.4 mV   6.45        7.47        48.8 dB     88 MHz
ff_cold    -2.9 mV   7.26        7.59        51.7 dB     132 MHz
ff_hot     -5.3 mV   5.77        6.71        45.9 dB     125 MHz
=========  ========  ==========  ==========  ==========  =========

The loop testbench, which breaks ``pcm`` at the trimmed loads with the slow
path closed, gives the phase margins below.

=========  =============  ===============
Corner     Lowest margin  Crossover
=========  =============  ===============
tt         54 deg         22 to 39 MHz
ss_cold    76 deg         13 to 21 MHz
ss_hot     80 deg         13 to 19 MHz
ff_cold    45 deg         29 to 55 MHz
ff_hot     57 deg         21 to 39 MHz
=========  =============  ===============

The margin at ff, -40 C is at the 45 deg limit, and the margin at tt is below
the 60 deg target.

Both margins were raised later (see Gain cell CMFB phase margin at ff, -40 C).
