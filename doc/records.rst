=====================
doogain long records
=====================

1. Records
==========

Records too long for CI are make targets, run outside CI, and ``make records``
runs them all. Each is listed below with the run that made it and its result,
failures included.

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - Run
     - Result
   * - Input noise spectrum at full gain, 100 kHz to 200 MHz, from
       ``.noise``
     - ``make records-noise``
     - ``signoff sim bench/records/records.toml noise_spectrum --corner
       tt`` at commit 0fac86f, schematic with the
       extracted generator core
     - 23.3 nV/rtHz at 5 MHz, against 15 nV/rtHz of the stretch row (missed)
   * - HD3 against output level at 20 dB, 100 to 800 mVppd
     - ``make records-hd3``
     - ``signoff sim bench/records/records.toml hd3_level --corner tt`` at
       commit 50724d3, schematic with the extracted generator core, then
       ``tools/hd3_level.py``
     - -68.4, -56.7, -50.0, -45.5, -40.2 and -38.6 dBc at 100, 202, 305,
       412, 638 and 881 mVppd (``doc/plots/hd3_level.png``)
   * - Output offset settling after power-up at ``x = 0`` and after a step
       of ``vctrl`` from 1.0 V to 0 V
     - ``make records-dcoc``
     - ``signoff sim bench/records/records.toml dcoc_settle --corner tt`` at
       commit b1f438d, schematic with the extracted generator core
     - section 5
   * - Stretch rows ``noise`` and ``span`` at every corner
     - ``make records-stretch``, and every whole sign-off run
     - every whole sign-off run prints them
     - missed, see ``signoff/pending``
   * - Law at 81 steps of x from -40 C to 85 C at tt, ss and ff, from the
       model
     - ``make records-law-temperature``
     - ``signoff sim bench/records/records.toml model_law --corner
       tt,ss_cold,ff_hot --at temp=-40,-15,10,27,35,60,85`` at commit
       311dcc9, then ``tools/law_records.py``, model fed by the schematic
       with the extracted generator core
     - section 3
   * - Law over 300 mismatch samples at tt, untrimmed and after the trim
       search, from the model
     - ``make records-law-mismatch``
     - ``signoff sim bench/records/records.toml model_law_mismatch --corner
       tt --samples 300 -j 8`` at commit 20262a6 (the make target's run with
       eight jobs in place of six), then ``tools/law_records.py``, model fed
       by the schematic with the extracted generator core
     - section 4. An earlier untrimmed run of 300 samples at commit
       ca1c7a6 is quoted there. A first run at commit 311dcc9 was stopped
       after 91 samples, because the model did not yet cover the servo's
       clamps and 4 samples had ended without a law (described in the
       failure note on the model and the servo's clamps)
   * - Ratio error of the generator's current divider at nine control
       points
     - ``make records-divider``
     - ``signoff sim bench/records/records.toml divider_ratio --corner
       tt,ss_cold,ff_hot -j 2`` at commits 796ee98 and 7aecdd9, schematic
       with the extracted generator core
     - section 6
   * - Operating point of the gain cell's common-mode amplifier, V_DS
       against V_DSAT of its pair and tail at every corner
     - ``make records-cmfb``
     - ``signoff sim bench/records/records.toml cmfb_op`` at each corner at
       commits 796ee98 and 5b7a63d, schematic with the extracted generator
       core
     - the note on the common-mode pair in triode (``doc/failures/``)
   * - Operating point of every MOSFET of the chain at ``x = 0``, 1/2 and 1
       at every corner, against the gm/ID tables, for the sizing comments
       of the netlists
     - ``make records-gmid``
     - ``signoff sim bench/records/records.toml device_op --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2`` at commit
       0b0c382, schematics throughout, then ``tools/device_op.py report``
     - section 7

2. Input noise spectrum
=======================

The input-referred noise at full gain (``x = 1``) falls with frequency
over the whole band, so flicker noise of the stage 1 input pair (w=10 l=0.15)
still dominates at 5 MHz. The table below gives the spectrum at tt, one
point in three of the ``dec 10`` sweep.

=============  ==================
Frequency      Input noise
=============  ==================
100 kHz        101.2 nV/rtHz
200 kHz        76.1 nV/rtHz
398 kHz        57.6 nV/rtHz
794 kHz        43.9 nV/rtHz
1.58 MHz       34.0 nV/rtHz
3.16 MHz       26.9 nV/rtHz
6.31 MHz       21.8 nV/rtHz
12.6 MHz       18.4 nV/rtHz
25.1 MHz       16.2 nV/rtHz
50.1 MHz       14.8 nV/rtHz
100 MHz        13.9 nV/rtHz
200 MHz        13.5 nV/rtHz
=============  ==================

3. Law over temperature, from the model
=======================================

The model's testbench runs with ``--law 81`` for this record. It simulates
the generator with the servo's networks and amplifier, the replica cell and
the three stages at the given temperature, solves the servo at 81 steps of
``x`` and prints the law without running the transistor chain. The law error
is taken over all 81 points, so it is a little larger than the gain_law
figure over the nine control points. The corners keep their process, supply
and passives, and take each temperature in turn.

.. law temperature start

Generated by ``tools/law_records.py`` from the record run at commit 311dcc9.

The table below gives the model's law error over 81 points of x and the
drift, the largest move of the gain from its own law at 27 C over every x,
for each process and supply.

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt 1.80 V error
     - tt 1.80 V drift
     - ff 1.98 V error
     - ff 1.98 V drift
     - ss 1.62 V error
     - ss 1.62 V drift
   * - -40 C
     - 0.74 dB
     - 0.30 dB
     - 0.71 dB
     - 0.44 dB
     - 0.97 dB
     - 0.21 dB
   * - -15 C
     - 0.64 dB
     - 0.16 dB
     - 0.65 dB
     - 0.37 dB
     - 0.79 dB
     - 0.10 dB
   * - 10 C
     - 0.56 dB
     - 0.06 dB
     - 0.53 dB
     - 0.14 dB
     - 0.69 dB
     - 0.04 dB
   * - 27 C
     - 0.52 dB
     - reference
     - 0.47 dB
     - reference
     - 0.64 dB
     - reference
   * - 35 C
     - 0.50 dB
     - 0.03 dB
     - 0.44 dB
     - 0.05 dB
     - 0.62 dB
     - 0.02 dB
   * - 60 C
     - 0.44 dB
     - 0.10 dB
     - 0.38 dB
     - 0.20 dB
     - 0.56 dB
     - 0.08 dB
   * - 85 C
     - 0.40 dB
     - 0.18 dB
     - 0.32 dB
     - 0.37 dB
     - 0.52 dB
     - 0.14 dB

Over every case the gain at x = 0 lies between -4.51 dB and -3.79 dB, and at x = 1 between 41.26 dB and 42.41 dB.

.. law temperature end

.. figure:: plots/law_temperature.png

   Model gain minus its own value at 27 C against ``x`` at tt.

4. Law over mismatch, from the model
====================================

The model's testbench runs with ``--law 9 --trim`` at each mismatch sample.
Every block deck includes the sample's header, so each block draws its own
mismatch. The bias block is simulated in every deck and draws anew in each,
where the chain has one. Its mismatch moves the common mode and the tail
currents, on which the law depends only weakly.

The untrimmed law is the model with both trims at zero. The trimmed law comes
from the production trim search of the chain's ``law_trimmed`` bench, run on
the model in every sample with the same targets, probes and limits. It reads
the gain at ``x = 0``, ``1/2`` and ``1`` and holds the level, the mean of the
gains at ``x = 0`` and ``x = 1``, at 20.0 dB, and the blend of the law's bow
and slope at 0.38 dB. The search starts at the centre codes 512 and lowers
the input code by 96 while the gain at ``x = 1`` exceeds 50.5 dB, at most four
times. One probe of each trim (-24 codes at the input, -48 at the output)
gives the sensitivities, Newton steps with Broyden updates of at most 144
codes follow on integer codes from 0 to 1023, and the law is taken at the
best of at most ten code pairs.

The model takes the trims in codes. A deck of both ten-bit trim DACs gives
each output's current at code 0 and each bit's step from there. Its
references are the top level's lines of the diode ``xtrd`` and the copies
``xtri`` and ``xtro``, with ``xtrd`` fed by the current that the generator
deck measures at the generator's ``itrim`` port. The input trim's currents act through the resistance from each
replica input to ``vcm``, measured in the generator deck (about 9.0 kohm at
tt), as a voltage ``V_ti`` taken off ``V_a`` at the replica's input. The
output trim's currents are added to ``I_B`` at the replica's outputs. The
servo balances at ``A = (V_b - V_os - V_to) / (V_a - V_ti)``, with the output
shift ``V_to`` already in the simulated replica.

Six rows of ``bench/records/records.toml`` hold the model's law to the limits
of the chain's own rows over mismatch (``law_mismatch_error``,
``law_mismatch_low`` and ``law_mismatch_high`` untrimmed, ``law_trimmed_error``,
``law_trimmed_low`` and ``law_trimmed_high`` trimmed), and gate nothing.

.. law mismatch start

Generated by ``tools/law_records.py`` from the record run at commit 20262a6,
model fed by block simulations with the extracted generator core.

The table below gives the model's gain spread at tt over 300 samples, untrimmed and after the trim search.

.. list-table::
   :header-rows: 1

   * - x
     - Untrimmed mean
     - Untrimmed sigma
     - Trimmed mean
     - Trimmed sigma
   * - 0.000
     - -4.10 dB
     - 4.47 dB
     - -3.12 dB
     - 0.57 dB
   * - 0.125
     - 1.72 dB
     - 4.48 dB
     - 2.74 dB
     - 0.34 dB
   * - 0.250
     - 7.62 dB
     - 4.50 dB
     - 8.68 dB
     - 0.14 dB
   * - 0.375
     - 13.46 dB
     - 4.55 dB
     - 14.57 dB
     - 0.07 dB
   * - 0.500
     - 19.26 dB
     - 4.68 dB
     - 20.42 dB
     - 0.23 dB
   * - 0.625
     - 25.03 dB
     - 4.94 dB
     - 26.22 dB
     - 0.38 dB
   * - 0.750
     - 30.77 dB
     - 5.43 dB
     - 31.99 dB
     - 0.53 dB
   * - 0.875
     - 36.42 dB
     - 5.96 dB
     - 37.72 dB
     - 0.66 dB
   * - 1.000
     - 41.45 dB
     - 6.17 dB
     - 43.10 dB
     - 0.57 dB

The next table gives the bounds at 3 sigma against the limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Untrimmed
     - Trimmed
   * - Law error
     - at most 1.0 dB
     - 3.06 dB
     - 0.99 dB
   * - Gain at x = 0
     - at most 0 dB
     - +9.31 dB
     - -1.41 dB
   * - Gain at x = 1
     - at least 40 dB
     - 22.93 dB
     - 41.40 dB

.. law mismatch end

The run above is the make target's, 300 samples at tt, eight samples at a
time. Each sample with its trim search took 72 s to 214 s (139 s on
average).

The trim search brings the level and the blend to within 0.08 dB of their
targets in every sample, in 3 to 9 evaluations (5.7 on average), at input
codes from 347 to 695 and output codes from 349 to 717, inside the DACs'
range of 0 to 1023. The trimmed law meets the three limits at 3 sigma, the
law error with little margin (0.99 dB against 1.0 dB). In the single
samples the trimmed law error runs from 0.04 dB to 1.45 dB, above 0.5 dB in
63 samples and above 1.0 dB in 3, and no trimmed sample lies above 0 dB at
``x = 0`` or below 40 dB at ``x = 1``. The search holds the level and the
middle of the law, where the trimmed sigma is smallest (0.07 dB at
``x = 3/8``). What is left is the spread of the law's slope, which the two
trims cannot take out together with the level and the bow: the trimmed sigma
is 0.57 dB at both ends and largest near ``x = 7/8`` (0.66 dB).

Untrimmed, the model misses the three limits at 3 sigma, as the chain does
(3.06 dB, +9.31 dB and 22.93 dB). In 25 of the 300 samples the servo rested on
one of its clamps at one to three control points. After the trim search no sample has a
point on the clamp. The 300 samples of the earlier run at commit ca1c7a6,
before the per-stage common-mode repair and the trims, gave 3.56 dB,
+9.26 dB and 21.27 dB.

The record was run before the model took the input trim's common-mode
current at the replica's inputs (described in the note on the model's
agreement at ss_cold under ``doc/failures/``), so its trimmed law leaves that
shift out. The two outputs of the input trim draw the same total current at
every code, and the two common-mode resistances lie within 0.5 % of each
other (at ss_cold), so the shift hardly changes with the code. The record has
not been rerun with it.

The untrimmed law has both trims at zero, where the chain has its centre
codes. In the 6-sample run at commit c0f102f the half-scale sinks and their
mismatch moved the model's gain at the centre codes by 0.00 dB to +0.14 dB
at ``x = 0`` and by 0.00 dB to +0.37 dB at ``x = 1``. This was not measured
in the run above.

.. figure:: plots/law_mismatch.png

   Sigma of the model's gain over the mismatch samples against ``x``, untrimmed
   and after the trim search, on a logarithmic scale.

5. Offset loop settling
=======================

The offset loop's corner falls with the gain of stages 2 and 3, to a few kHz
at ``x = 0``, so the output DC settles more slowly at low gain. The record
runs one transient at tt with +10 mV of driver offset at the input. The supply
and ``vref`` ramp over 10 us with ``vctrl`` at 0 V, ``vctrl`` steps to 1.0 V
at 2 ms and back to 0 V at 2.5 ms (100 ns edges), and the run ends at 4.5 ms
with a fixed 100 ns step. The final value is the mean differential output
over the last 100 us before the step up and before the end, and the settling
time is the last exit from a band about it, counted from the end of the
ramp or from the step down.

The table below gives the result of the run at commit a20a805 (``make
records-dcoc``, schematic with the extracted generator core).

==========================  ============  ============  ===========
Event                       Peak error    Within 5 mV   Within 1 mV
==========================  ============  ============  ===========
Power-up at ``x = 0``       9.5 mV        42 us         126 us
``vctrl`` 1.0 V to 0 V      156 mV        87 us         168 us
==========================  ============  ============  ===========

The final output is +0.16 mV at ``x = 0`` and +0.94 mV at ``x = 1``. After
the step the error falls with a time constant of about 50 us, which is a loop
corner near 3 kHz. A first run at commit 6c03871, before the per-stage slow
common-mode integrators, settled after power-up within 5 mV in 15 us. The
difference is most likely the slew of those integrators, whose tails carry
about 0.17 uA, after the supply ramp. It was not probed further.

6. Current divider
==================

The divider of the generator should hand on ``I_ctrl/I_ref`` unchanged. The
record takes the operating point at each control point ``x = k/8`` of the
whole chain and compares the divider's output with its input, which is the
ratio of the drain currents of the two V-to-I followers (``xfc`` and
``xfr``). Two errors are given, in percent of full scale. The ratio error is
``I_x/(I_x + I_p)`` of pair 2 less the input. The current error is ``I_x``
over ``m I_P`` at its diodes (``xmn0`` to ``xmn3``) less the input, which is
what R1 sees, so it sets the law. One percent of full scale is about 0.46 dB
on the chain at its slope of 46 dB. The record also prints the split of
pair 1 against the input (``split_pct_k``).

The ratio error before and after the divider change is listed below (commits
796ee98 and 7aecdd9, schematic with the extracted generator core).

=======  ========  ========  ========  ========  ========  ========
x        tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
         796ee98   7aecdd9   796ee98   7aecdd9   796ee98   7aecdd9
=======  ========  ========  ========  ========  ========  ========
0        -0.02     +0.00     -0.04     -0.02     +0.01     +0.04
1/8      -0.04     +0.03     -0.38     -0.35     +0.17     +0.26
1/4      +0.16     +0.01     -0.09     -0.40     +0.34     +0.26
3/8      +0.45     -0.04     +0.46     -0.33     +0.51     +0.16
1/2      +0.77     -0.11     +1.12     -0.22     +0.66     -0.01
5/8      +1.07     -0.20     +1.76     -0.11     +0.77     -0.22
3/4      +1.27     -0.33     +2.23     -0.09     +0.81     -0.44
7/8      +1.26     -0.52     +2.27     -0.25     +0.74     -0.66
1        -0.01     -1.07     -0.00     -1.09     -0.06     -1.06
=======  ========  ========  ========  ========  ========  ========

The current error is listed below for the same runs.

=======  ========  ========  ========  ========  ========  ========
x        tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
         796ee98   7aecdd9   796ee98   7aecdd9   796ee98   7aecdd9
=======  ========  ========  ========  ========  ========  ========
0        -0.02     +0.00     -0.05     -0.02     -0.00     +0.04
1/8      -0.26     +0.02     -0.69     -0.36     -0.02     +0.24
1/4      -0.26     -0.01     -0.71     -0.42     -0.01     +0.25
3/8      -0.16     -0.04     -0.46     -0.34     +0.01     +0.16
1/2      -0.01     -0.08     -0.08     -0.19     +0.03     +0.01
5/8      +0.13     -0.13     +0.30     -0.03     +0.04     -0.15
3/4      +0.22     -0.18     +0.55     +0.09     +0.03     -0.30
7/8      +0.17     -0.23     +0.47     +0.09     -0.04     -0.39
1        -0.40     -0.30     -0.89     -0.21     -0.33     -0.35
=======  ========  ========  ========  ========  ========  ========

Before the change the ratio ran high below full scale and landed on exactly
1 at ``x = 1``, because pair 1 was driven off there. After it, pair 1 keeps
about 1 % of ``I_ref`` in ``xd2`` at ``x = 1``, so the ratio ends 1.1 %
short. The tail of pair 2 rises by most of that at the same point, so the
current error at ``x = 1`` is -0.21 % to -0.35 %. The divider now takes 0.14 dB off
the last step of the law at ss_cold, where it took 0.63 dB. The cause and the
change are described in the failure note "Divider ratio at full scale".


7. Sizing comments against the operating point
==============================================

The netlists carry short comments beside their devices that give operating
figures (current, gm/ID, inversion level, V_DS, V_DS,sat and margins). Each
of them was compared with the operating point of the whole chain and with
the gm/ID tables at the device's own length. The chain was taken from
``bench/chain.inc`` with the trims at their centre codes and no input, and
solved by ``.op`` at ``x = 0``, 1/2 and 1 at tt, ss_cold, ss_hot, ff_cold and
ff_hot. ``tools/device_op.py`` lists every MOSFET under the top instance (620
devices) and writes its drain current, gm, g_ds, V_GS, V_DS, V_DS,sat (the
model's ``vdsat``), V_th and V_SB. The run used the schematics of every
block, the gain cell and the generator core included, because their
extractions in the sign-off configuration number the fingers. The record is
commit 0b0c382. The vgain margin below comes from the headroom bench
(``signoff sim signoff/doogain.toml headroom --corner ss_cold --schematic``)
at the same commit. The comments were edited at 607045a, which changed no
device.

The gm/ID tables (``make gmid``) were extended to every length that the
netlists draw and to pfet_01v8_lvt, as listed below. A device's gm/ID was
read from the tt table at its own length and current density and at the
table's V_DS (0.3 V or 0.9 V) nearest its own. Table and operating point
agree within about 5 % for most devices. The table reads high for devices
in triode, narrow devices and stacked devices with a V_SB.

===================  ============================================
Device               Lengths (um)
===================  ============================================
nfet_01v8            0.15, 0.25, 0.5, 1, 2, 4, 6, 8, 12, 20
pfet_01v8            0.15, 0.5, 1, 2, 4, 6, 8, 20
nfet_01v8_lvt        0.35, 0.5, 1, 4, 8
pfet_01v8_lvt        0.5, 1, 16
===================  ============================================

A figure was corrected where it was more than about 10 % from the operating
point, or where it named the wrong region. Weak inversion is taken as gm/ID
of 20 /V or more and strong inversion as 10 /V or less. Three figures are
not device readings and came from small decks run by hand at tt, outside
the record: the resistor units (3.50 kohm for ``w=1.41 l=14`` at tt and
3.85 kohm at ss_cold, 1.89 kohm for ``l=7``), and the sensitivity of the
bias core to a 1 mV source in the gate of MN1 and to a mirror 1 % wider,
with and without the PMOS source resistors. No device size was changed.
The corrections are listed below, with figures at tt and ``x = 1/2`` unless
a corner is named.

=============  ==============  ==================================  ==========================================
Block          Device          Old comment                         Measured
=============  ==============  ==================================  ==========================================
gain_cell      xm3, xm4        vgain 100 mV under the servo        0.436 V at ss_cold (headroom bench,
                               limit at ss, -40 C, 1.62 V          schematic, 0b0c382)
gain_cell      xm5             V_DS,sat near 0.12 V                0.136 V
bias           xmn1 to xmn5    every unit at gm/ID 14              MN1 14.4, MN2 to MN5 20.2 /V
bias           xmn1 to xmn5    1.2 % of current per mV             1.65 % per mV
bias           xmp1, xmp2      five units 16 kohm, core            17.5 kohm, 2.0 times (0.65 times with the
                               amplifies a mirror error 3 times    source resistors)
bias           xmp1, xmp2      0.1 V across the source             0.13 V, and MN2 V_DS 0.13 V, at ss_cold
                               resistors, MN2 V_DS 0.15 V
bias           xmb6            at the mirror's density, bo on bd   15 % above it (91 uA), bo 19 mV below bd
bias           xrz             1.6 kohm, 1.7/gm of MB6             1.89 kohm, 2.1/gm (gm 1.10 mS)
cm_slow        xm4, xm5        pair V_DS 0.3 V at ss, -40 C,       0.39 V (0.30 V over V_DS,sat), mirror
                               mirror offset one to one            gm/ID 9.7 against the pair's 13.9
dcoc           xm16, xm17      bias falls to 0.55 of typical at    0.70 (14.0 against 20.0 uA)
                               ss, -40 C
expgen         xic1, xir1      input pairs in weak inversion       gm/ID 10.9, moderate
expgen         xlc1, xlr1      V_DS,sat near 0.2 V                 0.177 V
expgen         xlc1, xlr1      follower gate 0.33 V near x = 0     0.39 V at tt, 0.33 to 0.47 V over the
                                                                   corners, vr_gate 0.92 V at every x
expgen         xmr3, xmr4      tails at 0.21 to 0.29 V, 13 %/V     0.22 to 0.34 V, 7 to 11 %/V at ss_cold
expgen         xc1, xc3        xd1 and xd3 V_DS about 0.15 V       0.115 V (0.09 to 0.13 V over corners)
expgen         xel1, xel2      near the QA feed's density,         five times it, diode 0.12 V below vga
                               diode at the output's level
expgen         xet             a quarter of the 10 uA reference    3.6 uA, 18 mV over V_DS,sat, in triode at
                                                                   ss_hot and ff_hot (-75 and -83 mV)
expgen         xpa, xpb, xo*   weak inversion, 0.17 V of           gm/ID 16.4 to 17.4, V_DS,sat 0.06 to
                               compliance, 1.2 % of current        0.09 V, 0.7 % of current
ptat           xld1, xld2      at the PTAT units' density, diode   0.07 V more V_SG, diode below vbp_ptat
                               at the level of vbp_ptat
ptat           xtail           a quarter of the 10 uA reference    3.6 uA, in triode at ss_hot and ff_hot
                                                                   (-34 and -41 mV)
ptat           xss             about 2 uA once running             0.43 uA, in triode (V_DS 15 mV)
ptat           xsk             about 0.3 uA, a sixth of the sense  0.43 uA (0.31 to 0.59 uA), under a third
expgen_core    xpe*, xpr*,     unit of 2 uA in weak inversion,     1.49 uA (1.06 to 2.00 uA), gm/ID 16.1,
               xpm*            m I_P = 20 uA                       m I_P = 14.9 uA
trim_dac_in,   xmglp to xmgun  gate line near mid-supply at        0.41 to 0.76 V at ss_cold and ss_hot
trim_dac_out                   1.62 V
=============  ==============  ==================================  ==========================================

The other figures hold within 10 %, among them the gain cell's 80 uA pair
at gm/ID 13 in saturation (table 14.0), the 160 uA tail, the 70 uA loads,
12 uA in M15, 8 uA in M8 and M9 and pcm at 0.82 V at ss_cold, the bias
leak of 0.54 uA (0.30 to 0.96 uA), the trim references (14.1, 6.07, 24.2
and 48.4 nA a code), the servo's 2.3 uA pair at gm/ID 20 and its 18 uA
source, the offset loop's 20 uA injection pair at gm/ID 16.4 (20.2 at
ss_cold) with 2/gm of 6.1 and 7.1 kohm, the follower's 0.05 uA at ff_hot
and ``x = 0``, and the I_x mirror's 0.53 V and 0.57 V at ss_cold and
``x = 1``.

Comments that give no operating figure of a device were not checked. These
are the mismatch figures (offset sigma and its share of the chain), the
loop figures (crossovers, poles and phase margins), the chain-level range of
the offset loop, the clamp levels of the servo, which are not reached at
``x = 0`` to 1, and figures of earlier sizes that are no longer drawn. The
trim DAC comment was corrected in its generator, ``tools/trim_dac_netlist.py``,
and both netlists were written again.

Two findings need no change of comment but are noted. The equalizer tail
``xet`` and the PTAT amplifier tail ``xtail`` (``w=4 l=4``) run in triode at
85 C at both ss and ff, so the amplifiers' currents follow their common mode
there. The diode-side I_x cascode ``xkx`` is in triode at ``x = 0`` at every
corner but ss_cold, and at ``x = 1/2`` at ff_hot, where it carries under
0.2 uA at ``x = 0`` and 10 uA at ``x = 1/2``.
