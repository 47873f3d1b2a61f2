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

Fix: none yet. The gain cell was not changed, because the fast path's gain
also sets the common-mode margins at every locked corner, which would all
have to be run again.
