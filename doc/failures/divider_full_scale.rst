Divider ratio at full scale
===========================

A trimmed part met its law at 27 C but not at -40 C and 1.62 V, where the
law error reached 1.58 dB at 3 sigma over 10 samples at tt (limit 1.0 dB).
The last control step was the short one there, 4.92 dB on average and
4.29 dB in the worst sample, against 5.6 dB to 5.9 dB for the others
(``trimmed_drift`` testbench at commit 796ee98, schematic with the extracted
generator core). The untrimmed chain showed the same at ss_cold, with a last
step of 5.15 dB and ``gain_law`` at 0.498 dB.

Cause
-----

The divider record (``divider_ratio``, "doogain long records", section 6)
compares the divider's output with its input at each control point. At
ss_cold and commit 796ee98 the ratio ``I_x/(I_x + I_p)`` ran high by 1.12 %
of full scale at ``x = 1/2`` and 2.27 % at ``x = 7/8``, and landed on exactly
1 at ``x = 1``. Two causes were found by probing the operating points.

The tail of pair 1 (``xmr4``) sits at the pairs' sources, 0.21 V to 0.27 V
at ss_cold, while its diode ``xmr3`` sat at its own V_GS of about 0.65 V.
These w=8 l=8 devices still lose about 13 % of current per volt at that
level, so the tail carried 3.1 % (``x = 0``) to 2.3 % (``x = 7/8``) less
than ``I_ref``. Pair 1's split then ran high by ``x`` times 2.8 % to 1.9 %.
Near ``x = 1`` the split would have passed 1, so pair 1 was driven off. Its
gate ``g1`` rose to 1.29 V, which pulled ``x3`` onto ``ix_d`` and left
``xd3`` of pair 2 with 8 mV of V_DS, and the ratio clipped at 1.

Pair 2 runs on ``m I_P``, which is PTAT, and pair 1 on ``I_ref``, which is
not. At ss_cold pair 2 carried 10.6 uA over four units against 4.4 uA in
pair 1's one, a density ratio of 0.6, and both pairs are near moderate
inversion, so pair 2's split was the steeper. That bent the ratio by -0.76 %
to +0.65 % about ``x = 1/2`` (0.78 at tt, 0.93 at ff_hot).

R1 sees ``I_x`` against ``m I_P``, whose error at ss_cold went from +0.47 %
at ``x = 7/8`` to -0.89 % at ``x = 1``. At 46 dB of chain gain per unit of
ratio, that took 0.63 dB off the last step.

Fix
---

The changes in the generator (``netlist/expgen.spice``) are listed below.
The drawn core is unchanged.

=================== ================= ================= =====================
Device              Before            After             Reason
=================== ================= ================= =====================
``xmr3``, ``xmn0``  diode at V_GS     diode under a     its drain rests at
to ``xmn3``                           cascode gated     the pairs' source
                                      from ``rdr1``     level at ``x = 1/2``
``xmrc0``,          none              w=52 l=2 each     twice pair 1's unit
``xmrc1``                                               at ``I_ref``
``xmnc0`` to        none              w=40 l=2 each     twice pair 2's four
``xmnc7``                                               units at ``m I_P``
``xmr3``, ``xmr4``, w=8 l=8           w=32 l=8          V_DS,sat from 0.14 V
``xmn*``, ``xmt*``                                      to 0.08 V at ss_cold,
                                                        off the knee
``xd1``, ``xd2``,   w=40              w=52              pair densities equal
``xc1``                                                 at tt
=================== ================= ================= =====================

The cascodes need no bias branch and add no current. The planted fault
``divider_bias`` was rebased on the new tail lines and changes the same
devices as before.

Figures before and after
------------------------

The divider record at ss_cold gives a ratio error of -0.40 % to -0.09 %
from ``x = 1/8`` to ``7/8`` and -1.09 % at ``x = 1``, and a current error of
-0.42 % to +0.09 % with -0.21 % at ``x = 1`` (commit 7aecdd9, schematic with
the extracted generator core). Pair 1 now keeps about 1 % of ``I_ref`` in
``xd2`` at ``x = 1``, and ``xd3`` keeps 0.11 V of V_DS there.

The law testbench gives the figures listed below (``signoff sim`` at commits
796ee98 and 7aecdd9, schematic with the extracted generator core).

========== ============ ============ ============= =============
Corner     gain_law     gain_law     Gain at       Gain at
           796ee98      7aecdd9      x = 0 and 1   x = 0 and 1
                                     796ee98       7aecdd9
========== ============ ============ ============= =============
tt         0.267 dB     0.236 dB     -3.68, 42.32  -3.67, 42.43
ss_cold    0.498 dB     0.147 dB     -3.81, 42.07  -3.79, 42.45
ss_hot     0.269 dB     0.334 dB     -3.73, 42.30  -3.71, 42.38
ff_cold    0.452 dB     0.216 dB     -4.11, 42.18  -4.09, 42.34
ff_hot     0.154 dB     0.234 dB     -3.37, 42.52  -3.34, 42.58
========== ============ ============ ============= =============

The eight steps of the law, from ``x = 0``, are listed below (same runs).

================= ====================================================
Run               Steps (dB)
================= ====================================================
ss_cold, 796ee98  5.64 5.88 5.92 5.91 5.88 5.81 5.69 5.15
ss_cold, 7aecdd9  5.79 5.87 5.85 5.81 5.78 5.76 5.73 5.65
tt, 796ee98       5.83 5.89 5.84 5.79 5.75 5.72 5.68 5.49
tt, 7aecdd9       5.95 5.89 5.79 5.71 5.67 5.66 5.69 5.73
================= ====================================================

The trimmed part was run with ``trimmed_drift`` over 10 samples at tt, and
the law error was taken at each of the four extremes with ``gain_law``. The
figures below are mean plus or minus 3 sigma over the samples, the law
error of each sample taken at its worst extreme and the gains at the
extreme that is worst at 3 sigma (schematic with the extracted generator
core).

=========================== ========= ========= =========
Figure                      796ee98   7aecdd9   Limit
=========================== ========= ========= =========
Law error, worst extreme    1.56 dB   0.81 dB   1.0 dB
Law error, -40 C, 1.62 V    1.58 dB   0.94 dB   1.0 dB
Gain at ``x = 0``           -0.65 dB  -0.85 dB  0 dB
Gain at ``x = 1``           40.46 dB  41.15 dB  40 dB
Last step, -40 C, 1.62 V,   4.92 dB   5.48 dB
mean
``trimmed_drift``           1.10 dB   1.18 dB   1.5 dB
=========================== ========= ========= =========

The other rows that the divider can reach were rerun at the five corners at
commit 7aecdd9 and are met. ``gain_drift`` is at most 0.58 dB (ff, 1.62 V),
``follower_headroom`` at least 0.137 V (ss_cold), ``generator_stability`` at
least 60.3 deg (ff_cold), ``startup`` at most 6.59 us (ss_cold), and
``model_agreement`` 0.146 dB at tt and 0.256 dB at ss_cold. The other
headroom rows moved by less than 1 mV. ``core_span`` passes in the core's
own sign-off run at 7aecdd9.

At the hot corners the law error rose (ss_hot 0.269 dB to 0.334 dB, ff_hot
0.154 dB to 0.234 dB). The old divider's bow had partly offset the chain's
own there, and with pair 1 at w=52 the densities cross over at hot, where
pair 1 is now the less dense. A width between 40 and 52 would trade the
cold corners against the hot ones. It was not tried.

What is left
------------

In the trimmed part the last step at -40 C and 1.62 V is still the shortest,
5.48 dB on average and 5.04 dB in the worst sample. The nominal chain at tt,
-40 C and 1.62 V has steps of 5.84, 5.92, 5.89, 5.85, 5.81, 5.77, 5.73 and
5.62 dB. Less the divider's own part (its current error times the slope),
the rest of the chain gives 6.00, 5.94, 5.85, 5.78, 5.73, 5.72, 5.73 and
5.76 dB, the same within 0.01 dB at 796ee98 and at 7aecdd9. The gain cells
and the generator core therefore bow the law about its middle and do not
shorten its top. The divider's 0.14 dB at the top and its mismatch make the
rest (``law`` and ``divider_ratio`` testbenches at tt with ``--at temp=-40
--at vdd=1.62``, schematic with the extracted generator core, commit
7aecdd9).

The divider record over the same 10 samples shows how. In 3 of them the
mismatch of the ``I_ctrl`` mirror and the tail of pair 1 still drives pair 1
off at ``x = 1``, and the ratio clips there. The worst, sample 7, takes
0.61 dB off the last step in the divider alone, and its trimmed chain has
the shortest last step (5.04 dB). A tail of pair 1 a few percent larger than
``I_ref``, with the slope restored in the ``I_x`` mirror's widths, would keep
pair 1 on in every sample. It was not tried.
