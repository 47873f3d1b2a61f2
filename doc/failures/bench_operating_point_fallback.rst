Operating points that fell back to a transient
==============================================

Two chain benches reported figures from operating points that ngspice had not
solved. In the drift bench at ss, 1.98 V and -40 C, the point at ``x = 3/4``
read -12.9 dB against 31.0 dB at 27 C, so ``gain_drift`` read 43.9 dB. In the
offset bench, one of 50 mismatch samples at tt (seed 19) read 88 mV with
-10 mV of driver offset. In both runs gmin stepping and source stepping
failed, and ngspice took its transient operating point, which ends before the
offset loop's integrator has settled (whole sign-off run, schematic).

Cause
-----

The chain holds two high-gain loops at DC, the servo and the offset loop, and
Newton's method needs more than the default 100 iterations for some points.
The drift bench also stepped the temperature by 125 K between neighbouring
operating points. A transient run of seed 19 from the operating point without
driver offset settles to -0.70 mV with -10 mV at the input, so the 88 mV was
numerical and the loop itself holds.

Fix
---

Every sign-off simulation runs with ``itl1=500``. The drift bench sweeps the
control points inside each temperature, so each point starts next to a solved
one. The offset bench takes the driver-offset figures from one transient that
steps the offset to +10 mV and then to -10 mV and averages the output over the
last 2 us of each 80 us step. Over 50 samples at tt the three offset figures
are now -6.3 to 4.6 mV, -5.6 to 5.7 mV and -7.1 to 3.5 mV at 3 sigma, and no
run falls back (``signoff sim`` of the offset bench, schematic).

Fallback left in the law over mismatch
--------------------------------------

After this fix, 6 of the 30 ``law_mismatch`` samples (6, 10, 14, 22, 27 and
28) still reached 17 of their operating points by the transient fallback in
the whole run of a clean clone at commit 6a3e392, while no nominal run did. In
those samples single law points sat 1 dB to 3 dB off their neighbours. The
cause was in the circuit, not the solver. The paralleled cells of stages 2
and 3 each integrated their own common-mode error on their own node, which
made the operating point singular once the cells mismatched (note on parallel
gain cells). With one slow integrator per stage, no run of the whole sign-off
run at commit a20a805 needed the fallback, the law over mismatch included.
