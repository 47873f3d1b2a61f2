Constant-gm reference spread over mismatch
==========================================

The first cut of ``bias`` built its constant-gm core from w=1.1 l=0.15
devices, at the input pair's current density. A 20-sample mismatch run of the
chain at tt put every tail in the chain at about 86 uA instead of 153 uA in 5
samples, and the chain then topped out at 38.5 dB (``signoff sim`` of a chain
testbench with ``--samples 20``, schematic).

Cause
-----

The reference current follows the V_GS offset between MN1 and the MN2 to MN5
group divided by I R_s, which is only about 60 mV. The V_GS offset of a pair of
w=1.1 l=0.15 devices has a sigma of 23 mV, so the core alone spread the current
by about 40 % at one sigma. The PMOS mirror adds its own error, which the core
amplifies about threefold. A bias testbench over 30 samples at tt gave a
reference current from 3.1 uA to 15.7 uA (sigma 3.8 uA) and moved ``vcm`` by up
to 28 mV through the divider feed.

Fix
---

The changes are listed below.

- The core units are w=30 l=6 at the input pair's gm/ID (14 at tt), so the
  resistor ratio still sets gm_sat R_L.
- The PMOS mirror is four w=8 l=4 units a side over a source resistor of five
  load units, which cuts the mirror's share of the spread by three.
- R_s is eight load units (a string of five beside a string of three, 1.875
  units), for matching and for gain at ff, 85 C, where the long core gives a
  lower tail current than the short one did.
- ``vbn`` comes from two w=4 l=1 diodes at one unit each, and ``vbp`` from a
  copy of MN1 into the w=8 l=1 diode.

The results of the bias testbench are given in the table below (``signoff sim``
at tt with ``--samples 30``, and at each corner without mismatch, schematic).

=================  ===============  =================  ====================
Figure             tt, 30 samples   sigma              Corners, no mismatch
=================  ===============  =================  ====================
reference current  9.53 to 9.85 uA  0.072 uA (0.74 %)  6.72 to 13.7 uA
``vbn``            713 to 718 mV    1.2 mV             707 to 740 mV
``vbp``            609 to 621 mV    2.6 mV             363 to 845 mV
bias supply        91 to 95 uA                         66 to 129 uA
=================  ===============  =================  ====================

The reference current spreads by 2.2 % at 3 sigma. The core starts on a 10 us
supply ramp at all five corners, and settles within the ramp. The chain gain
at the top of ``vgain`` is listed in the gain cell note on the CMFB at
ss, -40 C.
