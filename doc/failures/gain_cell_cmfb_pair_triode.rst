Gain cell CMFB pair in triode at the slow corners
=================================================

The fast common-mode amplifier of ``gain_cell`` compares the split-load
midpoint with ``vcm`` in an NMOS pair (M10, M11) on one bias unit (M12), with
diode loads M13 and M14. M14 is copied into the common-mode loads M8 and M9.
The cell's comment said that the pair stays in saturation at ss, -40 C,
1.62 V. The ``cmfb_loop`` testbench gave 47.0 deg of phase margin at ss_cold
against 54.0 deg at tt (limit 45 deg, commit 796ee98, schematic).

Cause
-----

An operating point of the chain (record ``cmfb_op``, ``signoff sim`` of the
long-record configuration at each corner, commit 796ee98, schematic with the
extracted core) showed the pair in triode at both ss corners. The table below
gives stage 1 at ``x = 0``. The margin is V_DS less V_DSAT, the lowest of the
pair over the replica and one cell of each stage. It is the same at ``x = 1``
within 0.1 mV.

=========  ========  ========  ==============  ===========  ===========
Corner     pcm       vcmt      M11 V_DS,       Pair margin  Tail margin
                               V_DSAT
=========  ========  ========  ==============  ===========  ===========
tt         0.636 V   0.226 V   0.409, 0.366 V  0.042 V      0.096 V
ss_cold    0.382 V   0.219 V   0.162, 0.300 V  -0.138 V     0.128 V
ss_hot     0.528 V   0.189 V   0.338, 0.431 V  -0.093 V     0.039 V
ff_cold    0.738 V   0.255 V   0.482, 0.296 V  0.183 V      0.151 V
ff_hot     0.876 V   0.186 V   0.689, 0.462 V  0.223 V      0.014 V
=========  ========  ========  ==============  ===========  ===========

The pair's drain ``pcm`` sits one PMOS V_SG below the supply, and its gates
sit at ``vcm``. The pair is saturated only while ``pcm`` stays above ``vcm``
less the pair's threshold, about 0.57 V at ss, -40 C. A pfet_01v8 diode needs
1.24 V of V_SG there (threshold 1.13 V), which caps ``pcm`` near 0.49 V at
1.62 V whatever the pair's size, so the narrow long pair could not help. In
triode the pair's gain fell, the fast loop of stage 1 crossed over at 9 MHz
instead of 19 MHz at tt, and the slow loop of stage 1, which the fast loop
shapes near its own 1 MHz crossover, kept only 47 deg.

Fix
---

The changes are listed below.

- M13, M14, M8 and M9 are pfet_01v8_lvt. ``pcm`` rises to 0.82 V at
  ss, -40 C, 1.62 V.
- The pair is w=2 l=4 (was w=1). Its lower V_GS lifts ``vcmt`` to 0.32 V to
  0.35 V, so the tail M12 also keeps 0.15 V of margin at ff, 85 C, where it
  had 14 mV.
- M8 and M9 are w=8 (was w=12), twice M14. With the pair saturated and
  three times M14, the stronger fast loop moved HD3 at ff_cold from -42.60 dBc
  to -40.08 dBc (limit -40, commit 4959da1).
- The ``headroom`` testbench reads M8 and M9 as lvt devices. The common-mode
  error at ss_hot fell to 0.17 mV at commit 4959da1, which signoff took for a
  figure printed without its prefix, so both headroom testbenches declare
  ``cm_error_max_mv`` as printed.

M8 and M9 carry about 8 uA a side at tt (record ``cmfb_op``), and the slow
path moves the rest of the pair's current to the fixed loads.

The same record after the fix (commit 5b7a63d) is given below.

=========  ========  ========  ==============  ===========  ===========
Corner     pcm       vcmt      M11 V_DS,       Pair margin  Tail margin
                               V_DSAT
=========  ========  ========  ==============  ===========  ===========
tt         1.149 V   0.345 V   0.804, 0.256 V  0.546 V      0.215 V
ss_cold    0.820 V   0.352 V   0.467, 0.177 V  0.290 V      0.261 V
ss_hot     0.979 V   0.339 V   0.640, 0.296 V  0.344 V      0.188 V
ff_cold    1.308 V   0.352 V   0.955, 0.203 V  0.748 V      0.248 V
ff_hot     1.447 V   0.320 V   1.127, 0.340 V  0.782 V      0.148 V
=========  ========  ========  ==============  ===========  ===========

The size of the pair and the ratio of M8 to M14 trade the slow loop's margin
against HD3, because both rise with the fast loop's gain. The table below
gives the trials at ff, -40 C, where HD3 is worst (``signoff sim`` of
``hd3`` and ``cmfb_loop``, schematic with the extracted core). The first row
is commit 796ee98, the fourth commit 4959da1 and the last commit 5b7a63d. The
second, third and fifth rows are the cell of commit 4959da1 with the named
sizes changed in the working tree, never committed.

=======================  ==========  ===============  ===============
Cell                     HD3,        cmfb margin,     cmfb margin,
                         ff_cold     ff_cold          ss_cold
=======================  ==========  ===============  ===============
pfet_01v8, w=1, three    -42.60 dBc  52.4 deg         47.0 deg
lvt, w=1, three          -41.65 dBc  54.0 deg         58.2 deg
lvt, w=1.5, three        -40.61 dBc  56.5 deg         61.7 deg
lvt, w=2, three          -40.08 dBc  54.0 deg         64.0 deg
lvt, w=1, twice          -44.53 dBc  50.1 deg         52.9 deg
lvt, w=2, twice          -41.84 dBc  53.8 deg         58.2 deg
=======================  ==========  ===============  ===============

The last row keeps the margin gained at ss_cold, keeps the tail in
saturation and costs 0.76 dB of HD3.

Figures
-------

The rows of the chain before (commit 796ee98) and after (commit 5b7a63d) are
given below, each the worst over the five corners with its corner
(``signoff sim`` of each testbench at each corner, schematic with the
extracted core, the ``cmfb_loop`` testbench on the schematic alone). The
headroom rows are taken at their three ``iload`` points.

==================  ===============  =====================  =====================
Row                 Limit            Before                 After
==================  ===============  =====================  =====================
cmfb_stability      at least 45 deg  47.0 deg, ss_cold      53.8 deg, ff_cold
bandwidth           at least 60 MHz  78.1 MHz, ss_hot       80.8 MHz, ss_hot
hd3                 at most -40 dBc  -42.60 dBc, ff_cold    -41.84 dBc, ff_cold
flatness            at most 0.5 dB   0.335 dB, ss_cold      0.323 dB, ss_cold
gain_law            at most 1 dB     0.498 dB, ss_cold      0.499 dB, ss_cold
gain_range_low      at most 0 dB     -3.37 dB, ff_hot       -3.36 dB, ff_hot
gain_range_high     at least 40 dB   42.07 dB, ss_cold      42.09 dB, ss_cold
tail_headroom       at least 0.15 V  0.273 V, ss_cold       0.273 V, ss_cold
cell_common_mode    at most 20 mV    3.07 mV, ff_hot        2.98 mV, ff_hot
load_headroom       at least 0.05 V  0.098 V, ss_hot        0.094 V, ss_hot
vgain_margin        at least 100 mV  320 mV, ss_hot         318 mV, ss_hot
model_agreement     at most 0.5 dB   0.256 dB, ss_cold      0.255 dB, ss_cold
==================  ===============  =====================  =====================

``model_agreement`` was run at tt and ss_cold only. Its figure before comes
from the whole run at commit 8aca739, whose netlists are those of 796ee98
(0.146 dB at tt), and after from the ``model`` testbench at 5b7a63d
(0.146 dB at tt).

The phase margin of ``cmfb_loop`` at every corner is given below. The slow
loop of stage 1 sets the figure at every corner, before and after.

=========  ==========  ==========
Corner     Before      After
=========  ==========  ==========
tt         54.0 deg    56.0 deg
ss_cold    47.0 deg    58.2 deg
ss_hot     54.7 deg    60.9 deg
ff_cold    52.4 deg    53.8 deg
ff_hot     52.5 deg    55.1 deg
=========  ==========  ==========

The headroom rows over 30 mismatch samples at ss_cold (``signoff sim`` of
``headroom_mismatch`` at commit 5b7a63d, schematic with the extracted core)
are given below beside the whole run at commit 8aca739, whose netlists are
those of 796ee98. ss_hot was not run after the fix.

============================  ===============  ==================  ==================
Row                           Limit            Before, ss_cold     After, ss_cold
============================  ===============  ==================  ==================
tail_headroom_mismatch        at least 0.15 V  0.243 V, sample 22  0.242 V, sample 22
load_headroom_mismatch        at least 0.05 V  not in the summary  0.180 V, sample 24
cell_common_mode_mismatch     at most 20 mV    6.45 mV, sample 13  7.89 mV, sample 13
============================  ===============  ==================  ==================

The fix also gives the fast path a crossover at the crossing ss_hot_lowrc
(see Fast CMFB path without a crossover at ss, 85 C, low passives).
