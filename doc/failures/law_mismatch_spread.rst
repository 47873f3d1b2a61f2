Gain-law spread over mismatch
=============================

The ``law_mismatch`` bench runs the law bench at tt over 30 mismatch samples.
At 3 sigma it gave a law error of 3.4 dB, +7.2 dB at ``x = 0`` and 22.9 dB at
``x = 1``, against limits of 1.0 dB, 0 dB and 40 dB. One sample (seed 19)
falls back to a transient operating point.

1. What was seen
----------------

A probe of the chain with ammeters on the four generator outputs was run over
10 samples at tt. It printed the chain gain, the generator's ratio
60 log10(I_B/I_A) and the replica's target ratio 60 log10(V_b/V_a) at each
control point. The table below gives the sigma of each in chain dB.

==============================  ==========  ===========  ==========
Figure                          ``x = 0``   ``x = 1/2``  ``x = 1``
==============================  ==========  ===========  ==========
chain gain                      2.74        4.32         7.38
replica target, V_b/V_a         1.12        1.71         2.18
generator ratio, I_B/I_A        1.13        1.84         2.29
==============================  ==========  ===========  ==========

The chain spreads about twice as far as the target that the servo holds the
replica to. The three stages missed the target by about the same amount in
most samples, so most of the error comes from the replica, not from the
signal cells.

2. Cause
--------

Each device's threshold was moved by 1 mV (``alter`` of ``delvto`` in a
nominal chain at tt), and the change of the chain gain was multiplied by the
device's threshold sigma from the kit's mismatch model. The kit gives
A_VT = 3.36 mV um for nfet_01v8, 5.46 mV um for nfet_01v8_lvt and
5.86 mV um for pfet_01v8, and a pnp_05v5 saturation-current sigma of 0.2 %
per device. Groups of units count with the square root of their number. The
table below sums the groups in chain dB at one sigma.

=================================  ============  ===================  ===================
Group                              Block         Before (0, 1/2, 1)   After (0, 1/2, 1)
=================================  ============  ===================  ===================
replica cascodes, pair and loads   gain_cell     4.4  4.0  4.5        unchanged
QA and QB feeds, output mirrors    expgen        1.21 1.17 1.14       0.37 0.35 0.35
emitter equalizer                  expgen        1.19 1.11 1.09       0.60 0.56 0.54
steering mirrors                   expgen        0.02 0.72 1.01       0.01 0.39 0.57
V-to-I converters and divider      expgen        0.16 0.27 0.18       0.15 0.27 0.19
PTAT amplifier                     ptat          0.05 0.44 0.88       unchanged
PTAT mirror units                  expgen_core   0.05 0.43 0.85       unchanged
stage 1 cell                       gain_cell     0.29 0.33 0.23       unchanged
servo amplifier                    servo         0.17 0.18 0.18       unchanged
=================================  ============  ===================  ===================

The replica dominates. Its cascodes (lvt w=10 l=0.35, 2.9 mV sigma each)
move the chain by 1.0 dB per mV at ``x = 0``, because the input pair works in
triode and a cascode offset changes its V_DS. Its input pair (w=10 l=0.15,
2.7 mV sigma each) moves the chain by 1.0 dB per mV at ``x = 1``, where V_a is
only 31 mV. Both offsets act on V_a alone and are not seen by the signal
cells.

In ``expgen`` the emitter feeds ``xpa`` and ``xpb`` and the sink feed ``xpn``
were single w=8 l=2 units in weak inversion, 4.3 % of current at one sigma
each, and each took 0.5 to 0.7 dB. The equalizer's pair and loads gave
about 1 mV of input offset, which adds to the base voltage of QA. In the core the
two R_P mirror units (``xpr1``, ``xpr2``) give 0.78 dB at ``x = 1``, and in the
PTAT cell the amplifier's pair and loads together give 0.88 dB.

A second fault was found on the way. At ss, 1.62 V and -40 C the two stacked
nfet_01v8 diodes of the ``ia_snk`` mirror held ``sn_top`` at 1.57 V at
``x = 0``, so ``xpn`` had 50 mV of V_SD and ``ia_snk`` was 17 % short of
``ia_src``. This lifted the law at ``x = 0`` at ss_cold and caused most of the
1.21 dB ``gain_law`` figure there.

3. Attempts
-----------

The first-cut figures are those of the sign-off configuration. The others
come from
``signoff sim build/scratch/mismatch.toml law_mismatch --corner tt --samples 30 -j 3``,
whose configuration holds a copy of the ``law_mismatch`` bench and of its three
rows from ``signoff/doogain.toml``. All are at 3 sigma.

========  ==========================================  ========  ==========  ==========  ========
Attempt   Change in ``expgen``                        Error     ``x = 0``   ``x = 1``   Result
========  ==========================================  ========  ==========  ==========  ========
none      first cut                                   3.4 dB    +7.2 dB     22.9 dB
1         feeds and outputs w=24 l=6, equalizer pair  not run   not run     not run     undone
          w=60 l=12 and loads w=48 l=12
2         feeds and outputs w=31 l=6, equalizer pair  3.20 dB   +6.99 dB    22.69 dB    replaced
          w=40 l=8 and loads w=32 l=8, steering
          mirrors at four times the area, I_x mirror
          w=64 l=2, sink units w=3 l=12
3         as attempt 2, with the I_x mirror w=64 l=1  3.50 dB   +9.71 dB    24.93 dB    kept
          and lvt cascodes in the ``ia_snk`` mirror
========  ==========================================  ========  ==========  ==========  ========

Attempt 1 was undone after the nominal checks. The longer units carried 22 %
less than half a PTAT unit, and the large equalizer pair put a pole at the QA
emitter (1/g_m at 0.15 uA at ``x = 1``) that cut the equalizer's phase margin
to 35 deg. Attempt 2 fixed both. Its I_x mirror at L = 2 lost the output
conductance that the law's slope was set with, and the gain at ``x = 1`` fell
by 0.4 dB at tt, so attempt 3 keeps L = 1 at twice the width.

The three rows hardly moved, and attempt 3 reads worse than attempt 2 at
``x = 0``. The replica's spread swamps the generator's, and a change of device
type in ``expgen`` reorders the mismatch draws of every block expanded after
it, the replica included (one replica cascode's threshold offset in sample 1
was -3.0 mV with the first cut and -2.2 mV with attempt 3). The generator's own
spread was therefore measured on a bench of ``bias`` and ``expgen`` whose
outputs drive fixed voltages near the replica's levels (1.28 V, 1.20 V and
1.29 V), over 30 samples at tt. The table below gives the sigma of
60 log10(I_B/I_A).

==========  ==========  ===========  ==========
Generator   ``x = 0``   ``x = 1/2``  ``x = 1``
==========  ==========  ===========  ==========
first cut   1.13 dB     1.44 dB      1.97 dB
attempt 3   0.43 dB     0.97 dB      1.64 dB
==========  ==========  ===========  ==========

At ``x = 1`` the rest is mostly the PTAT mirror units of the core and the PTAT
amplifier (1.2 dB together).

4. Fix
------

The netlist of attempt 3 is kept. Its sizes are listed below.

=======================================  ==============  ==============
Devices                                  Before          After
=======================================  ==============  ==============
``xpa``, ``xpb``, ``xpn``, ``xoa*``,     w=8 l=2         w=31 l=6
``xob1_*``, ``xob2_*``
``xnr``, ``xno*``                        w=1 l=4         w=3 l=12
``xncr``, ``xnco``                       nfet_01v8       nfet_01v8_lvt
``xe1``, ``xe2`` (lvt)                   w=20 l=4        w=40 l=8
``xel1``, ``xel2``                       w=16 l=4        w=32 l=8
``xmc1``, ``xmc2``, ``xmr1``, ``xmr2``   w=24 l=2        w=48 l=4
``xmr3``, ``xmr4``, ``xmn*``, ``xmt*``   w=4 l=4         w=8 l=8
``xmx*``, ``xmo*``                       w=32 l=1        w=64 l=1
=======================================  ==============  ==============

The w=31 l=6 unit carries within 1 % of the old unit's current at tt,
ss_cold and ff_hot (0.79 uA at tt), so I_B and the target V_b are unchanged.
The nominal figures before and after are given in the table below
(``signoff sim`` of each bench at each corner, schematic).

===============================  ====================  ====================
Figure (tt, ss_cold, ff_hot)     Before                After
===============================  ====================  ====================
law error_db                     0.44  1.21  0.42      0.39  0.74  0.44
gain at ``x = 0``, dB            -3.66 -0.08 -1.97     -3.88 -3.90 -2.17
gain at ``x = 1``, dB            41.71 41.09 42.31     41.80 41.26 42.40
generator phase margin, deg      71.6  72.5  69.5      62.4  62.0  62.7
follower V_DS, V                 0.433 0.146 0.705     0.424 0.136 0.695
tail V_DS at ``x = 0``, V        0.296 0.276 0.314     0.296 0.262 0.314
vgain margin, mV                 473   454   383       472   453   382
supply current, mA               1.73  1.24  2.38      1.73  1.24  2.38
===============================  ====================  ====================

The lowest generator margin is now the equalizer's, at a crossover near
0.24 MHz. The lvt sink cascodes hold ``sn_top`` at 1.42 V at ss_cold and
``x = 0``, and ``ia_snk`` matches ``ia_src`` within 1 %.

5. What is left
---------------

The three rows stay unmet. With the nominal law at tt, the row at ``x = 1``
needs a total sigma of 0.60 dB there and the row at ``x = 0`` 1.29 dB. The
replica alone gives 4.4 dB at ``x = 0`` and 4.5 dB at ``x = 1``, so its
input-referred offset must fall about eightfold relative to V_a. That cannot be
done in ``expgen`` or ``servo``, because it is set by the replica cell's
cascodes and input pair. Even with an ideal replica, the PTAT mirror units in
``expgen_core`` and the PTAT amplifier give 1.2 dB at ``x = 1``. Units of
w=32 l=4 for ``xpe*``, ``xpr*`` and ``xpm*`` (same W/L, four times the area)
and a PTAT pair of w=40 l=8 with loads of w=32 l=8 would halve that. The
generator's feed units would then need their width set again against the new
PTAT unit.

6. Reach of the replica
-----------------------

The replica's offset acts on V_a, which is only 31 mV at ``x = 1`` because
V_b is held near 150 mV by the servo's swing. Its spread falls only with the
square root of its device area at the same current density, so an eightfold
cut needs about 64 cells' worth of replica, or 10 mA against the
specification's 2.5 mA. A replica of scaled-up devices at the same W/L would
leave the short-channel behaviour of the signal cells (input pair
l=0.15, cascodes l=0.35) and break the tracking over corners that the servo
relies on. The three rows therefore stay open with the best figures of
attempt 2, and closing them needs a change of the replica arrangement, such
as trimming or a larger V_a, that the specification's untrimmed offset row and
the servo's swing do not allow in the present plan.
