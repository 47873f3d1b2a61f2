7. Gain cell layout
===================

The gain cell ``gain_cell`` is drawn by ``layout/gain_cell.py`` with gdstk
into ``build/gds/gain_cell.gds``, with every device at the width and length
of ``netlist/gain_cell.spice``. The cell measures 79.1 um by 36.2 um
(2866.7 um2). The slow-loop capacitor CS (27 um by 27 um) takes the left
third, the transistors the middle and the split load the right. The NMOS
core sits in a p-tap ring at the bottom, the PMOS loads in an n-well with an
n-tap ring above it, and the CMFB amplifier in a second p-tap ring at the
top, where ``pcm`` and ``cmd`` reach the diodes M14 and M13 on short metal2
straps.

7.1 Matching
------------

The devices are drawn as the groups below.

================ ============== ============================================
Devices          Fingers        Arrangement
================ ============== ============================================
M1, M2           4 of w = 2.5   one row AABBBBAA, a dummy at each end
                                between two tail strips
M3, M4 (lvt)     4 of w = 2.5   one island a side, above its half of the
                                pair
M5               16 of w = 4    one row, a dummy at each end, sources on
                                the ring
M6, M7           8 of w = 6.5   one row of drain-sharing pairs ABAB BABA,
                                a dummy at each end
M16              2 of w = 4     beside the load row, on its gate bar
M8, M9, M13,     4, 4, 2, 2     one lvt row M14 M8 M9 M9 M8 M13, a dummy at
M14 (lvt)        of w = 2       each end
M10, M11         2 of w = 1     one row ABBA
M12, M15         2 and 1        beside the CMFB pair
                 of w = 2
R1 to R4         1 unit each    one row of res_high_po units (w = 1.41,
                                l = 14), dummy R1 R4 R3 R2 dummy, so both
                                halves of the split load share a centroid
CS               one plate      cap_mim_m3_1, top plate ``slw`` on metal4
================ ============== ============================================

Every dummy has its gate and both strips on one net, so LVS drops it. The
outputs run on metal3 trunks 1 um wide from the cascode drains to both PMOS
rows, on metal2 buses over each row. The drains under the cascodes (``dn``,
``dp``) rise 2 um to 3 um on 0.8 um metal3, and three 0.6 um metal2 straps join
the tail row to the pair.

7.2 Ports
---------

Every port is labelled on metal in the top cell, as listed below.

========== ======== ==========================================================
Port       Layer    Place
========== ======== ==========================================================
vdd        metal1   n-tap ring
vss        metal1   p-tap ring of the NMOS core
inp, inn   metal2   leads at the left edge of the NMOS core
vgain      metal2   lead at the left edge of the NMOS core
vbn        metal2   lead at the left edge of the NMOS core
vcm        metal2   lead at the left edge of the CMFB amplifier
outp, outn metal3   output trunks
mid        metal3   riser from the split load's midpoint
slw        metal4   top plate of CS
========== ======== ==========================================================

7.3 Extraction and results
--------------------------

The sign-off run of ``signoff/gain_cell.toml`` checks the cell in KLayout
and Magic DRC and netgen LVS, and extracts it with wiring capacitance only
(``parasitics = "c"``). The schematic carries no wire loads, because the
extraction supplies them. The extraction gives 254.9 fF of wiring
capacitance in all, of which the signal nets carry the amounts below.

============== =========== ==================================================
Net            Wiring      Largest part
============== =========== ==================================================
outn, outp     22.2, 20.9  to ``vdd`` and the load gates ``vbp_loc``, and
                           4.4 fF between the outputs
dn, dp         6.1, 6.0
tail           18.7
mid            9.1
pcm, cmd       9.2, 6.6
============== =========== ==================================================

The ``cell`` testbench feeds one cell from a 200 ohm differential source at
``vcm`` and loads each output with 0.125 pF. Its bias comes from the
project's ``bias`` block (``vref`` = 1.0 V) and one ``cm_slow`` integrator.
At each corner it sets ``vgain`` by bisection for a gain at 5 MHz equal to
the replica's target at ``x = 1`` (150 mV over 31 mV, 13.70 dB). It then
prints the -3 dB bandwidth against that gain and the input-referred
systematic offset, and prints no figure when the search finds no ``vgain``.
The results are listed below (``signoff run`` at commit 4eb357c for the
extracted cell, ``signoff sim --schematic`` at commits 4228be7 and 4eb357c
for the schematic with and without its former wire loads).

======== ========= ================ ================= ===========
Corner   ``vgain`` Extracted        Schematic with    Schematic
                                    wire loads
======== ========= ================ ================= ===========
tt       1.216 V   133.7 MHz        146.8 MHz         147.2 MHz
ss_cold  1.182 V   119.3 MHz        130.5 MHz         130.9 MHz
ss_hot   1.241 V   115.4 MHz        125.1 MHz         125.5 MHz
ff_cold  1.197 V   161.1 MHz        179.9 MHz         180.5 MHz
ff_hot   1.248 V   153.7 MHz        169.7 MHz         170.3 MHz
======== ========= ================ ================= ===========

The row ``cell_bandwidth`` (at least 100 MHz) is met with 115.4 MHz at
ss_hot, 8 % below the schematic. The largest added load is the wiring on
the outputs, about 22 fF a side and 4.4 fF between them. The row ``cell_offset`` (at most 100 uV) reads below 3e-7 uV at every
corner, because the drawn connections are symmetric.

The planted fault ``cascode_source`` names the last source strip of M4 as
``dn``, so one of its four fingers has its source open. The bandwidth row
cannot see it, because the search moves ``vgain`` to make up the gain
(115.3 MHz at ss_hot). The offset row reads 4515 uV to 10091 uV over the five
corners and catches it.

.. figure:: gain_cell_layout.png

   Drawn gain cell ``gain_cell``: CS (left), the CMFB amplifier (top), the
   PMOS loads (middle), the NMOS core (bottom) and the split load (right).
