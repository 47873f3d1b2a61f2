Slope of the law followed the supply
====================================

The chain's gain at ``x = 1`` rose by 0.25 dB to 0.50 dB from 1.62 V to
1.98 V at every process, while the gain at ``x = 0`` moved by less than
0.15 dB. The slope of the law (``slope_db``) moved by the same amount, so the
supply acted on the generator's span and not on the servo's target
(``signoff sim`` of the law bench with ``--at vdd=1.62,1.98`` at commit
6a3e392, schematic with the extracted generator core).

Cause
-----

The ``I_x`` mirror (``xmx0`` to ``xmx3`` into ``xmo0`` to ``xmo3``, four
units to four, L = 1) fed R1 straight from its output, whose drain sits at
``base_a``, within 40 mV of ground. The diode sat at 0.98 V of V_SD and the
output at vdd less 40 mV, so the output conductance of the short units set
part of the ratio. An operating-point record of the mirror (``ix_mirror`` in
``bench/records/records.toml``, tt, schematic with the extracted generator
core) gives the error of the ratio from its nominal 1 listed below.

======= ========== ========== =========== ===========
Supply  Diode      Output     Error at    Error at
        V_SD (V)   V_SD (V)   ``x = 1``   ``x = 1/2``
======= ========== ========== =========== ===========
1.62 V  0.977      1.575      +1.87 %     +2.18 %
1.98 V  0.977      1.935      +2.84 %     +3.21 %
======= ========== ========== =========== ===========

The ratio thus moved by 2.7 % per volt, about 0.44 dB on the chain at
``x = 1`` over the supply range at tt. The law's slope (R1/R_P = 4/25 with
``m = 5``) had been set with the excess of about 2.3 % that the mirror gave at
1.8 V.

Fix
---

Both sides of the mirror sit under one pfet_01v8_lvt cascode each (``xkx``
and ``xko``, w=64 l=0.5), gated from ``vbp``. The diode's gate stays on
``ix_d``, so the divider cascodes below it keep the level they had. The
mirror units then see one V_SD, and the output units are w=65.5 against the
diode's w=64, so the 2.3 % that the slope was set with now comes from the
widths. At ss, 1.62 V and -40 C the mirror units keep 0.53 V to 0.54 V of
V_SD at ``x = 1`` and 0.71 V to 0.73 V at ``x = 0``, the diode-side cascode keeps 0.57 V and
0.14 V and the output cascode 1.04 V and 0.89 V. The smallest margin is the
diode-side cascode at ff, 1.98 V, 85 C and ``x = 1`` (0.15 V at 20 uA).

The mirror record at tt now gives +2.42 % at 1.62 V and +2.47 % at 1.98 V at
``x = 1`` (against +2.34 % from the widths), so the supply moves the ratio by
0.05 % where it moved it by 0.96 %. The law bench gives the gain at ``x = 1``
listed below (commits 6a3e392 and 1a7f61b, schematic with the extracted
generator core).

========== ================= =================
Corner     Before, 1.62 V    After, 1.62 V
           to 1.98 V (dB)    to 1.98 V (dB)
========== ================= =================
tt         41.60 to 42.04    41.84 to 41.88
ss_cold    41.26 to 41.71    41.58 to 41.58
ss_hot     41.55 to 41.97    41.72 to 41.78
ff_cold    41.87 to 42.13    42.16 to 41.96
ff_hot     41.90 to 42.40    42.05 to 42.17
========== ================= =================

What is left at ff_cold (-0.20 dB) and at ``x = 0`` (0.07 dB to 0.15 dB at
every process, unchanged) comes from elsewhere in the chain, and the old
mirror had partly offset it. At ``x = 1/2`` the gain now falls by 0.06 dB to
0.27 dB from 1.62 V to 1.98 V, where it moved by -0.01 dB to +0.14 dB before.

The rows that the mirror can reach were rerun at tt and ss_cold, and the law
at all five corners at both supply limits (``signoff sim`` at commits 6a3e392
and 1a7f61b, schematic with the extracted generator core). The figures are
listed below, each the worst over the runs named.

===================== ============== ============== ==================
Row                   Before         After          Runs
===================== ============== ============== ==================
gain_law              0.733 dB       0.714 dB       law, five corners,
                                                    1.62 V and 1.98 V
gain_range_low        -3.71 dB       -3.71 dB       as gain_law
gain_range_high       41.26 dB       41.58 dB       as gain_law
gain_drift, tt        0.32 dB        0.63 dB        drift, 1.62 V and
                                                    1.98 V
gain_drift, ss_cold   0.19 dB        0.26 dB        as above
follower_headroom     0.137 V        0.137 V        headroom, ss_cold
tail_headroom         0.262 V        0.262 V        headroom, ss_cold
vgain_margin          453.4 mV       451.9 mV       headroom, ss_cold
cell_common_mode      3.08 mV        3.08 mV        headroom, ss_cold
generator_stability   61.8 deg       61.6 deg       generator_loop,
                                                    ss_cold
===================== ============== ============== ==================

The drift figure at tt comes from one point, ``x = 1/4`` at -40 C and 1.98 V,
which reads 0.4 dB under its neighbours' line. It is an operating point held
only to ngspice's default tolerance. With ``reltol=1e-5`` a scan around that
point is smooth and the drift bench gives 0.26 dB there (``signoff sim`` in a
scratch copy of commit d228cab with that option added, schematic
with the extracted generator core). The sign-off options were left unchanged.

``model_agreement`` gives 0.012 dB at tt and 0.073 dB at ss_cold after the
change, and ``function_typical`` 19.49 dB at tt. Neither was rerun on the
netlist before the change at this commit.
