Chain gain at mid control near the top of its window
====================================================

With R_b/R_a at 25/26, the law bench at tt gave 20.65 dB at ``x = 1/2`` and
-2.6 dB at ``x = 0``, and the powerup bench gave 20.79 dB, 0.2 dB under the
21 dB limit of the whole-circuit row at tt (``signoff sim`` of the law and
powerup benches at tt, schematic).

Cause
-----

The ratio had been chosen for -1 dB at ``x = 0`` on the assumption that the
replica and a signal cell share one gain. At ``x = 0`` the replica works with
150 mV on its input and its input pair in deep triode, and its large-signal
gain is about 0.6 dB a cell above the small-signal gain of a signal cell (1.9 dB
on the chain at tt). At ``x = 1`` the two agree within 0.1 dB. The chain is
therefore steeper than the generator (45.6 dB against 43.3 dB from ``x = 0`` to
``x = 1``), and a ratio set at ``x = 0`` lifts the middle of the law.

Fix
---

R_b is 24 units instead of 25, which lowers the chain by 1.06 dB at every
control point. The law bench at tt now gives -3.65 dB at ``x = 0``, 19.58 dB at
``x = 1/2`` and 41.72 dB at ``x = 1``, and the powerup bench gives 19.72 dB
(``signoff sim`` at tt, schematic). The difference between the replica and a
signal cell at ``x = 0`` remains and bends the law by about 0.45 dB.
