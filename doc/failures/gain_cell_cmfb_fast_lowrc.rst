Fast CMFB path without a crossover at ss, 85 C, low passives
============================================================

At the crossing ss_hot_lowrc (ss, 1.62 V, 85 C, resistors and capacitors
low) the ``cmfb_loop`` bench found no unity-gain crossover of the fast
common-mode path in three of its four cases. The loop gain peaks at -0.3 dB
to 0.0 dB near 3 MHz, against 8.2 dB to 9.6 dB at the locked ss_hot corner
(``signoff sim`` of the crossings configuration at commit 17e081b,
schematic, ``doc/crossings.rst`` section 3.2).

Cause: at low resistance the constant-gm reference runs the cell about 39 %
harder. The fixed load M6 carries 94 uA against 67 uA, its g_ds rises from
6.3 uS to 10.5 uS, and the lower common-mode resistance at the outputs leaves
the fast path no gain above the slow path's 0.87 MHz crossover.

The common mode is still held by the slow path, within 6.2 mV of ``vcm``
there, and a loop whose gain never reaches unity cannot ring. The bench
counts the missing crossover as a miss, so the case stays listed.

Fix: the CMFB pair was in triode at both ss corners, which cut the fast
path's gain there. With its mirror on lvt devices (see Gain cell CMFB pair in
triode at the slow corners) every case crosses over at ss_hot_lowrc, the
fast path with 117 deg and the slow path with 62.8 deg (``signoff sim`` of
``cmfb_loop`` with a scratch configuration of this crossing at commit
5b7a63d, schematic). At commit 796ee98 the same run still found three cases
without a crossover.
