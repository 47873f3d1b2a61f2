=================
doogain datasheet
=================

1. Description
==============

doogain is a differential dB-linear variable-gain amplifier for the IF strip
of a low-IF receiver on SKY130. One analog pin, ``vctrl``, read as the
fraction ``x = vctrl/vref`` of the system reference, sets the gain from 0 dB to
40 dB. The gain in dB is meant to be linear in ``x`` and to hold from -40 C to
85 C, with at least 60 MHz of bandwidth at every gain.

The gain law comes from a temperature-compensated exponential generator. A
PTAT current from a 1 : 8 pnp_05v5 delta-V_EB cell is scaled by ``x`` in a
current divider of weak-inversion MOS pairs and drops across R1, which sets the
V_EB difference of a matched pnp_05v5 pair (QA and QB). The thermal voltage
appears both in the PTAT current and in the pair's exponent, so it cancels from
the current ratio ``I_B/I_A``. Mirrors of ``I_A`` and ``I_B`` set the input
``V_a = I_A R_a`` and the target ``V_b = I_B R_b`` of a replica gain cell. A
two-stage Miller op-amp servo drives the replica's cascode gate voltage
``vgain`` until the replica's gain equals ``V_b/V_a``. The same ``vgain`` sets
the cascode gates of three cascaded gain cells of one, two and four units, so
each stage has the replica's gain and the chain gain in dB is three times the
replica's. R1, R_P and the servo's R_a and R_b are units of matched res_high_po
arrays. The slope of the law rests on R1/R_P, on the mirror ratio ``m = 5`` of
the PTAT mirror and on the 65.5 : 64 width ratio of the cascoded ``I_x``
mirror. ``R_b/R_a = 25/26`` places the law for 20 dB at ``x = 1/2``, because
at ``x = 0`` the replica runs large-signal and reads about 2 dB more gain on
the chain than a small-signal cell.

Each gain cell is an NMOS input pair whose devices move from saturation into
triode as ``vgain`` falls, under nfet_01v8_lvt cascodes, with PMOS loads, a
split res_high_po load and its own fast common-mode feedback. Each stage, and
the replica, also has one slow common-mode integrator (``cm_slow``) shared by
all of its cells, which holds the stage's resistor midpoint on ``vcm`` at DC.
The stages are DC-coupled. A fully differential Miller
integrator senses ``outp/outn`` and injects a correction at the stage 1 output
through a res_high_po degenerated transconductor, so the chain's own offset
lies inside the loop. Every tail and amplifier current comes from a
constant-gm reference built on a unit of the gain cells' load array, and a
two-stage buffer with a PMOS output derives ``vcm`` from ``vref``.

The blocks are listed below. Each is one SPICE subcircuit under ``netlist/``,
hand-written except the two trim DACs, which ``tools/trim_dac_netlist.py``
writes.

================ ===========================================================
Block            Contents
================ ===========================================================
``ptat``         1 : 8 pnp_05v5 delta-V_EB cell, branch amplifier, start-up
``expgen_core``  matched pnp pair QA/QB, R1 and R_P unit arrays, PTAT
                 mirror (the drawn core)
``expgen``       V-to-I converters, weak-inversion ratio divider, emitter
                 equalizer, output mirrors
``gain_cell``    NMOS pair, lvt cascodes on ``vgain``, PMOS loads, split
                 res_high_po load, fast common-mode feedback
``cm_slow``      slow common-mode integrator of one stage, shared by its
                 cells
``servo``        two-stage Miller op-amp with output clamp, replica input
                 and target resistors
``dcoc``         fully differential Miller integrator, degenerated injection
                 transconductor
``bias``         constant-gm reference on load-array units, start-up,
                 ``vcm`` buffer
``trim_dac_in``  ten-bit segmented current DAC of the replica's input trim,
                 written by ``tools/trim_dac_netlist.py``
``trim_dac_out`` ten-bit segmented current DAC of the replica's output
                 trim, written by the same script
``doogain``      top level
================ ===========================================================

The IP has no logic, so there is no logic testbench, reset test or digital
flow.

2. Ports
========

The ports of the top cell ``doogain`` are listed below.

============ ========= =====================================================
Port         Direction Description
============ ========= =====================================================
vdd, vss     supply    1.62 V to 1.98 V
inp, inn     input     differential, DC-coupled, common mode at ``vcm``, from
                       a 200 ohm differential source with up to 10 mV of DC
                       offset
outp, outn   output    differential, common mode ``vcm``, 0.5 pF per side
vctrl        input     gain control, 0 V to ``vref``, 200 kohm to ground
vref         input     system reference, 1.00 V nominal
vcm          output    1.25 V, load 0 to 20 pF and up to 10 uA either way
ti0 to ti9   input     static code of the replica's input trim, ti0 the LSB,
                       0 V or ``vdd``, centre code 512
to0 to to9   input     static code of the replica's output trim, to0 the LSB,
                       0 V or ``vdd``, centre code 512
============ ========= =====================================================

3. Operating conditions
=======================

The rows of section 4 are judged under the conditions below.

======================== ==================================================
Condition                Value
======================== ==================================================
Supply ``vdd``           1.62 V to 1.98 V
Temperature              -40 C to 85 C
``vref``                 1.00 V
``vctrl``                0 V to ``vref``, nine control points
                         ``vctrl = k vref / 8`` (k = 0 to 8)
Signal source            200 ohm differential, common mode ``vcm``
Output load              0.5 pF per output side
``vcm`` load             0 to 20 pF, up to 10 uA sourced or sunk
======================== ==================================================

The sign-off corners are listed below. The drift testbench sets its own
temperatures (-40 C, 27 C and 85 C) and runs each process at both supply
limits, so the cold and hot corners of one process give the same drift
figures.

========== ======= ======= ======= ============= ============
Corner     Process Supply  Temp    Resistors     Capacitors
========== ======= ======= ======= ============= ============
tt         tt      1.80 V  27 C    typical       typical
ss_cold    ss      1.62 V  -40 C   high          high
ss_hot     ss      1.62 V  85 C    high          high
ff_cold    ff      1.98 V  -40 C   low           low
ff_hot     ff      1.98 V  85 C    low           low
========== ======= ======= ======= ============= ============

4. Characteristics
==================

Every chain testbench of ``signoff/doogain.toml`` simulates the schematics
with junction areas and estimated wire loads, except the generator core
``expgen_core``, which is taken from its C-only extraction of the drawn layout
(the core's ``[[cell]]`` entry). The gain cell is drawn and signed off alone
(section 7), but the chain still simulates its schematic, which now carries
no wire loads of its own. The gain cell schematic of the run at commit
e60e4e5, from which the table below is made, still carried its former
estimated wire loads (2 fF to 5 fF on ten nodes, none on the outputs).
The loop-gain testbenches of the common-mode
feedback, the offset loop and the ``vcm`` buffer hold no generator and run on
the schematic alone. The row ``model_agreement`` compares the behavioural
model in ``model/`` with that chain. ``core_span`` is the row of the drawn
core's own configuration, ``signoff/expgen_core.toml``, and
``cell_bandwidth`` and ``cell_offset`` those of the drawn cell's,
``signoff/gain_cell.toml``.

The model predicts the gain at each control point from block simulations at
the row's corner. The generator, loaded by the servo's resistor networks and
amplifier, gives ``V_a``, ``V_b`` and the servo's input offset ``V_os``, so
the replica must reach a gain of ``(V_b - V_os) / V_a``. The replica cell's
large-signal gain against ``vgain`` then gives the servo's ``vgain``, with
the trim DACs' currents at the chain's centre codes added at the replica's
inputs and outputs, and the input trim's common-mode current moving the
replica's input common mode (see the note on the model's agreement at
ss_cold under ``doc/failures/``). The gain
and pole of each stage against ``vgain``, and the offset loop's path at
5 MHz, give the chain's gain. The model also gives the input noise at full
gain and the residual output offset at 3 sigma.

.. results table start

The table below is generated by ``make readme`` (``tools/results.py``) from
the values of the whole sign-off runs at commit e60e4e5 of
``signoff/doogain.toml`` and ``signoff/expgen_core.toml``. Each figure is
the worst over the corners, supplies and samples that its row was run at.
The Source column names what was simulated: the schematic, the schematic
with the generator core taken from its extraction (schematic, extracted
core), or the model. The column at tt holds the figure of the typical corner
where the row has a single one there. Rows from ``law_mismatch_error`` to
``follower_headroom`` are the project's own. The last row (``core_span``)
comes from the configuration of the drawn core, which simulates its
extraction with the rest of the generator as schematic (extracted core).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - At tt
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - gain_law
     - at most 1
     - 0.3022
     - 0.4061
     - dB
     - ss_hot
     - schematic, extracted core
     - met
   * - gain_range_low
     - at most 0
     - -3.687
     - -3.52
     - dB
     - ff_hot
     - schematic, extracted core
     - met
   * - gain_range_high
     - at least 40
     - 41.93
     - 41.47
     - dB
     - ff_cold
     - schematic, extracted core
     - met
   * - gain_drift
     - at most 1.5
     - 
     - 0.709
     - dB
     - ff_cold vdd=1.62
     - schematic, extracted core
     - met
   * - bandwidth
     - at least 60
     - 95.87
     - 80.83
     - MHz
     - ss_hot
     - schematic, extracted core
     - met
   * - hd3
     - at most -40
     - -48.48
     - -41.26
     - dBc
     - ff_cold
     - schematic, extracted core
     - met
   * - offset
     - -25 to 25
     - 
     - -5.787
     - mV
     - tt, 3sigma of 50 samples
     - schematic, extracted core
     - met
   * - dcoc_corner
     - at most 200
     - 106.3
     - 134.1
     - kHz
     - ff_hot
     - schematic, extracted core
     - met
   * - supply_current
     - at most 2.5
     - 1.838
     - 1.838
     - mA
     - tt
     - schematic, extracted core
     - met
   * - function_typical
     - 19 to 21
     - 19.69
     - 19.69
     - dB
     - tt
     - schematic, extracted core
     - met
   * - function
     - 18 to 22
     - 19.69
     - 19.17
     - dB
     - ff_cold
     - schematic, extracted core
     - met
   * - servo_stability
     - at least 45
     - 81.32
     - 77.64
     - deg
     - ff_hot
     - schematic, extracted core
     - met
   * - cmfb_stability
     - at least 45
     - 55.95
     - 53.75
     - deg
     - ff_cold
     - schematic
     - met
   * - dcoc_stability
     - at least 45
     - 89.59
     - 89.37
     - deg
     - ss_cold
     - schematic
     - met
   * - generator_stability
     - at least 45
     - 62.09
     - 60.3
     - deg
     - ff_cold
     - schematic, extracted core
     - met
   * - startup
     - at most 20
     - 3.72
     - 6.593
     - us
     - ss_cold
     - schematic, extracted core
     - met
   * - model_agreement
     - at most 0.5
     - 0.08959
     - 0.2041
     - dB
     - ss_cold
     - model against schematic, extracted core
     - met
   * - noise
     - at most 15
     - 23.21
     - 24.31
     - nV/rtHz
     - ss_hot
     - schematic, extracted core
     - missed, stretch
   * - span
     - at least 50
     - 45.61
     - 45.37
     - dB
     - ss_cold
     - schematic, extracted core
     - missed, stretch
   * - law_mismatch_error
     - at most 1
     - 
     - 2.77
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - missed
   * - law_mismatch_low
     - at most 0
     - 
     - 8.579
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - missed
   * - law_mismatch_high
     - at least 40
     - 
     - 21.66
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - missed
   * - law_trimmed_error
     - at most 1
     - 
     - 0.5686
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - met
   * - law_trimmed_low
     - at most 0
     - 
     - -1.445
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - met
   * - law_trimmed_high
     - at least 40
     - 
     - 41.34
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - met
   * - trimmed_drift
     - at most 1.5
     - 
     - 1.192
     - dB
     - tt sample 6
     - schematic, extracted core
     - met
   * - trimmed_extreme_error
     - at most 1
     - 
     - 0.9173
     - dB
     - tt, 3sigma of 10 samples
     - schematic, extracted core
     - met
   * - trimmed_extreme_low
     - at most 0
     - 
     - -1.731
     - dB
     - tt, 3sigma of 10 samples
     - schematic, extracted core
     - met
   * - trimmed_extreme_high
     - at least 40
     - 
     - 41.24
     - dB
     - tt, 3sigma of 10 samples
     - schematic, extracted core
     - met
   * - trim_reach
     - at least 0
     - 4.681
     - 1.055
     - dB
     - ss_hot
     - schematic, extracted core
     - met
   * - trim_step
     - at most 0.2
     - 
     - 0.1679
     - dB
     - tt, 3sigma of 30 samples
     - schematic, extracted core
     - met
   * - trim_settle
     - at most 0.2
     - 
     - 0.04516
     - dB
     - ss_cold pair=2
     - schematic, extracted core
     - met
   * - offset_driver_plus
     - -25 to 25
     - 
     - 6.546
     - mV
     - tt, 3sigma of 50 samples
     - schematic, extracted core
     - met
   * - offset_driver_minus
     - -25 to 25
     - 
     - -6.845
     - mV
     - tt, 3sigma of 50 samples
     - schematic, extracted core
     - met
   * - flatness
     - at most 0.5
     - 0.2329
     - 0.3208
     - dB
     - ss_cold
     - schematic, extracted core
     - met
   * - vcm_stability
     - at least 45
     - 67.54
     - 64.95
     - deg
     - ff_hot
     - schematic
     - met
   * - vcm_load
     - at most 10
     - 0.2152
     - 1.134
     - mV
     - ss_cold
     - schematic, extracted core
     - met
   * - tail_headroom
     - at least 0.15
     - 
     - 0.274
     - V
     - ss_cold iload=10u
     - schematic, extracted core
     - met
   * - vgain_margin
     - at least 100
     - 
     - 319.4
     - mV
     - ss_hot iload=-10u
     - schematic, extracted core
     - met
   * - cell_common_mode
     - at most 20
     - 
     - 2.976
     - mV
     - ff_hot iload=-10u
     - schematic, extracted core
     - met
   * - load_headroom
     - at least 0.05
     - 
     - 0.0942
     - V
     - ss_hot iload=-10u
     - schematic, extracted core
     - met
   * - tail_headroom_mismatch
     - at least 0.15
     - 
     - 0.2482
     - V
     - ss_cold sample 30
     - schematic, extracted core
     - met
   * - load_headroom_mismatch
     - at least 0.05
     - 
     - 0.08858
     - V
     - ss_hot sample 28
     - schematic, extracted core
     - met
   * - cell_common_mode_mismatch
     - at most 20
     - 
     - 6.474
     - mV
     - ss_cold sample 22
     - schematic, extracted core
     - met
   * - follower_headroom
     - at least 0.1
     - 
     - 0.1372
     - V
     - ss_cold iload=-10u
     - schematic, extracted core
     - met
   * - core_span
     - at least 40
     - 43.91
     - 43.67
     - dB
     - ss_hot
     - extracted core
     - met

.. results table end

4.1 Gain against supply
-----------------------

The ``I_x`` mirror is cascoded, so the slope of the law no longer follows the
supply through its output conductance. The gain at ``x = 1`` at both supply
limits is listed below for each process at its corner temperature (``law``
testbench with ``--at vdd=1.62,1.98`` at commit a20a805, schematic with the
extracted generator core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Gain at 1.62 V (dB)
     - Gain at 1.98 V (dB)
     - Change (dB)
   * - tt
     - 27
     - 42.32
     - 42.19
     - -0.13
   * - ss_cold
     - -40
     - 42.26
     - 42.08
     - -0.19
   * - ss_hot
     - 85
     - 42.38
     - 42.24
     - -0.14
   * - ff_cold
     - -40
     - 42.35
     - 41.96
     - -0.39
   * - ff_hot
     - 85
     - 42.40
     - 42.35
     - -0.04

Before the cascode the gain at ``x = 1`` rose by 0.25 dB to 0.50 dB over the
same range (note on the law's slope against supply under ``doc/failures/``).
The mirror's own ratio now moves by 0.05 % over the range (``ix_mirror``
record at tt), so what is left, a fall of 0.04 dB to 0.39 dB that is largest
at ff_cold, comes from elsewhere in the chain.

4.2 Output settling
-------------------

The offset loop's corner falls with the gain of stages 2 and 3, so the output
DC settles most slowly at low gain. In a transient at tt with 10 mV of driver
offset (``dcoc_settle`` record at commit a20a805, schematic with the extracted
generator core), the differential output came within 5 mV of its final value
42 us after the end of the supply ramp at ``x = 0``, and 87 us after a step of
``vctrl`` from 1.0 V to 0 V. It came within 1 mV after 126 us and 168 us. No
row holds these times. The record is described in "doogain long records",
section 5.

4.3 Gain trim
-------------

The replica cell reads its gain at DC against ``V_a`` (31 mV at ``x = 1``)
and ``V_b`` (150 mV), so its own offset becomes gain error on every stage.
Two ten-bit current DACs (``trim_dac_in`` and ``trim_dac_out``) on the
replica correct it, each set by static code pins. A higher code raises the
gain. The input trim drives a loop current through ``R_a`` and the two feed
units, which adds a fixed voltage to ``V_a`` and acts most at ``x = 1``. The
output trim feeds a differential current into the replica's outputs, which
shifts the gain by nearly the same number of dB at every ``x``. Both DAC
references are copies of the generator's ``vref`` current (``vref``/4 over
res_high_po), so a code gives a voltage on the servo's resistor units that
holds over temperature and supply, as the threshold offsets that it cancels
do.

In each DAC the top three bits are decoded by static CMOS gates into seven
segments of 64 units that steer between the two outputs. The seven low bits
are a binary set that steers to the positive output or to ``vss``, so a
segment moves the difference by 128 units and a low bit by its own. A unit
is w=2 l=20. Each DAC has two gate lines with their own reference diodes.
Segments below a split code sit on ``ref`` and the rest on ``refu``, and the
binary set's gate line follows the segment being filled through two
transmission gates, so every code steps by one unit of its own line. The
caller sets each line's unit. The DACs are summarised below (``trim_reach``
testbench at tt, ``signoff sim`` at commit 098fb11, schematic with the
extracted generator core).

============== ========== ============== ============== ======================
Trim           Split      Unit a code    Full scale     Reach from code 512
============== ========== ============== ============== ======================
input          256        14 nA below,   5.1 uA down,   28.7 dB down at
(``ti0..9``)              6.0 nA above   3.1 uA up      ``x = 1``, up to the
                                                        servo's clamp
output         512        24 nA below,   12.3 uA down,  25.3 dB down and
(``to0..9``)              48 nA above    24.5 uA up     21.7 dB up at
                                                        ``x = 0``
============== ========== ============== ============== ======================

The need is 4 sigma of the untrimmed spread at each trim's end, 16.4 dB at
``x = 0`` and 24.0 dB at ``x = 1`` (sigmas from the 30 samples of
``law_mismatch`` in the whole run at a20a805). The row ``trim_reach`` holds
the margin over it at every corner, and counts a move only if ``vgain`` stays
at least 50 mV from both servo clamps at every code read, so that no figure
can come from a chain that is switched off. At the input trim's upward end
the servo's upper clamp, about 9 dB above the law at ``x = 1``, is reached
first. A trim's effect in dB falls as 1/T, as an offset's does, so the reach
is smallest at the hot corners. The trim current holds over temperature
while ``V_b`` rises with it, so a downward full scale equal to the upward one
switched the chain off at -40 C. The output trim therefore has half the unit
below its centre. The input trim has its finest step about the centre and a
coarse lower quarter, which keeps its reach at 85 C. The margin is 1.06 dB
at ss_hot, and ``vgain`` stays at least 284 mV from either clamp at every
corner (``trim_reach`` testbench at the five corners, commit 098fb11,
schematic with the extracted generator core).

The row ``trim_step`` takes every one-code step of both DACs over their
whole range, in LSB of its own part, times the chain's own dB per code in
that part (input trim at ``x = 1``, output trim at ``x = 0``), and holds the
largest at 0.2 dB at 3 sigma over 30 mismatch samples at tt. Its command
testbench ``trim_dnl`` reads the chain's gain in a window of three codes
about the centre for each trim, and for the input trim's coarse part a second
window at codes 160, 192 and 224. Where the input trim's top reading is above
50.5 dB, on the servo's clamp, its window moves down by 96 codes. It then
reads two separate DAC copies, outputs held at 1.25 V, at every segment level
and at each low bit alone in each part, composes every code from them, and
checks ten codes read directly against the composition. Over 30 samples at
tt the row reads 0.168 dB at 3 sigma, the largest step lies from 1.07 to
1.70 LSB, and the input trim's coarse part sets the figure in most samples
(``signoff sim`` at commit f2bf659, schematic with the extracted core).

After the supply ramp each gate line is charged by its own diode, which
carries a quarter to a half of its line's units, so a trimmed part reaches
its trimmed gain in the power-up time. The row ``trim_settle`` reads the
tone gain at 79 us after the ramp at the extreme code pairs found at test
and holds it within 0.2 dB of the settled ``ac`` gain at the same codes. The
pairs are input 287 with output 187 and input 774 with output 619, and the
tone is 1 mVppd. The row is met at every corner, as listed below
(``signoff sim`` of the ``trim_settle`` testbench at commit f2bf659,
schematic with the extracted core). A trimmed part is therefore within
0.2 dB of its trimmed gain 79 us after the supply ramp begins.

========= ============ ============ =========================
Corner    Pair 1       Pair 2       Gain of pair 2 at 79 us
========= ============ ============ =========================
tt        0.0002 dB    0.0006 dB    33.9 dB
ss_cold   0.025 dB     0.045 dB     38.1 dB
ss_hot    0.0020 dB    0.0016 dB    31.3 dB
ff_cold   0.0001 dB    0.0047 dB    38.5 dB
ff_hot    0.0000 dB    0.0002 dB    31.6 dB
========= ============ ============ =========================

The codes are found at test at 27 C and 1.8 V, as ``bench/trim.inc`` does
it. The test program reads the gain at 5 MHz at ``x = 0``, ``1/2`` and ``1``
and forms two figures, the law's level (the mean of the two ends) and a blend
of its bow and slope (the midpoint over the level, minus 0.2 times the slope
error against 46 dB). It starts at codes 512 and 512. If the gain at
``x = 1`` is above 50.5 dB, where the servo sits on its clamp and the input
trim has no effect, the input code is lowered by 96 first, at most four
times. Two further code pairs (input code -24, then output code -48) give the
four sensitivities. Newton steps, at most 144 codes a trim, rounded, with a
Broyden update of the sensitivities after each step, then lead to a level of
20.0 dB and a blend of 0.28 dB, the untrimmed nominal's own (``law``
testbench at tt, commit dfa2140). A step that puts the servo on its clamp at
``x = 1`` is halved back towards the last pair and neither kept nor used for
an update. The search ends within 0.08 dB, at a step that changes no code,
or after ten code pairs, and the best pair found is kept. Over 30 samples at
tt the search took 7.2 code pairs on average, and the codes found lay from
287 to 774 for the input trim and from 187 to 619 for the output trim
(``signoff sim`` of the ``law_trimmed`` testbench at commit f2bf659,
schematic with the extracted core).

The law over mismatch, untrimmed and trimmed, is listed below at 3 sigma over
30 samples at tt (whole run at commit e60e4e5, schematic with the extracted
generator core). The untrimmed figures have both DACs at their centre codes,
whose own mismatch adds to the replica's offset (the run at a20a805, before
the DACs, gave 1.89 dB, +8.64 dB and 22.0 dB). The trimmed figures come from
the ``law_trimmed`` testbench, and those at the extremes and the drift from
the ``trimmed_drift`` testbench over 10 samples. The drift row is judged in
every one of its samples, and the rows at the extremes take each sample's
worst of the four temperature and supply extremes.

======================== ============= ============= ============= =========
Figure                   Untrimmed     Trimmed,      Trimmed, at   Limit
                                       27 C, 1.8 V   the extremes
======================== ============= ============= ============= =========
Law error                2.77 dB       0.57 dB       0.92 dB       1.0 dB
Gain at ``x = 0``        +8.58 dB      -1.45 dB      -1.73 dB      0 dB
Gain at ``x = 1``        21.66 dB      41.34 dB      41.24 dB      40 dB
Drift, codes held        not run                     1.19 dB       1.5 dB
======================== ============= ============= ============= =========

The trimmed figures are for the gain cell's schematic; with the extracted
drawn cell the trim search failed, at 10.75 dB of trimmed law error (commit
ae5f838, section 7.3).

The drift row moves each sample from 27 C and 1.8 V to -40 C and 85 C at
1.62 V and 1.98 V with its codes held, and takes the largest change of the
gain at any control point. The steps to this search and to the trim
references are described in the notes on the trim search and the trimmed
drift under ``doc/failures/``.

5. Typical performance curves
=============================

The curves below are drawn by ``make plots`` (``tools/plots.py``) from the
tables of the whole sign-off run at commit e60e4e5. Each one names its source
and run in its footnote.

.. figure:: plots/law.png

   Gain at 5 MHz against ``vctrl`` at the five corners (``law`` testbench,
   schematic with the extracted generator core, whole sign-off run e60e4e5).

.. figure:: plots/law_error.png

   Gain error from each corner's own least-squares dB-linear line through the
   nine control points, the figure that the gain_law row judges (``law``
   testbench, schematic with the extracted generator core, whole sign-off run
   e60e4e5).

.. figure:: plots/drift.png

   Gain at -40 C and at 85 C minus its 27 C value at each control point, for
   each process at both supply limits (``drift`` testbench, schematic with the
   extracted generator core, whole sign-off run e60e4e5).

.. figure:: plots/bandwidth.png

   Frequency response at tt at ``x = 0``, ``1/2`` and ``1``, labelled with the
   gain at 5 MHz (``bandwidth`` testbench, schematic with the extracted
   generator core, whole sign-off run e60e4e5).

.. figure:: plots/hd3_level.png

   HD3 at 5 MHz against output level at ``x = 1/2`` (19.4 dB), at tt
   (``hd3_level`` record of ``bench/records/records.toml``, drawn by
   ``tools/hd3_level.py``, schematic with the extracted generator core, record
   run at commit 50724d3). HD3 rises by about 12 dB for each doubling of the
   level, as a third-order term does, and reaches -40 dBc near 640 mVppd.

.. figure:: plots/law_temperature.png

   Gain at 81 steps of ``x`` from -40 C to 85 C at tt, minus its own value
   at 27 C (model fed by block simulations of the schematic with the
   extracted generator core, ``model_law`` record at commit 311dcc9, drawn by
   ``tools/law_records.py``). The largest move is 0.30 dB, at -40 C near
   ``x = 0.2``. With ss at 1.62 V and ff at 1.98 V the largest moves are
   0.21 dB and 0.44 dB (described in "doogain long records", section 3).

6. Generator core layout
========================

The core ``expgen_core`` is drawn by ``layout/expgen_core.py`` with gdstk and
holds the matched pnp pair QA/QB as kit pnp_05v5 cells, referenced and never
copied, in an ABBA row with a dummy at each end. R1 and R_P are interleaved
res_high_po units of one width (w = 1.41, R_P of 25 units and R1 of 4), and
the PTAT mirror is common-centroid under one n-well. The sign-off run of
``signoff/expgen_core.toml`` checks it with Magic DRC and netgen LVS and
extracts it with wiring capacitance only. The picture below is rendered by
``make layout-picture`` (``layout/plot.py``) from the GDS that
``make layout`` writes.

.. figure:: expgen_core_layout.png

   Drawn generator core ``expgen_core``: the PTAT mirror (top), the R1 and R_P
   resistor array (middle) and the pnp row (bottom).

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

A first whole run of the chain with all eight cells taken from this
extraction (commit ae5f838, outside CI) ended FAIL. ``bandwidth`` fell from
80.8 MHz to 71.2 MHz at ss_hot and ``hd3`` improved from -41.3 dBc to
-45.6 dBc at ff_cold, both met, but one of 30 samples of ``law_trimmed`` set
the trimmed law error at 10.75 dB at 3 sigma, ``trim_step`` read 0.222 dB,
one ``trimmed_drift`` sample was stopped by the machine, the ``headroom``
testbench still read the loads by their schematic names (since mended with
sense copies), and the planted fault ``divider_bias`` was not caught. The
causes are not yet diagnosed, so the chain configuration simulates the
schematic of the cell again.

.. figure:: gain_cell_layout.png

   Drawn gain cell ``gain_cell``: CS (left), the CMFB amplifier (top), the
   PMOS loads (middle), the NMOS core (bottom) and the split load (right).

8. Open rows
============

The rows below are not met, or not yet run in full. Each is listed in
``signoff/pending`` with its figure, so that the sign-off run reports OPEN
rather than FAIL.

``law_mismatch_error``, ``law_mismatch_low`` and ``law_mismatch_high``
   The gain law over 30 mismatch samples at tt misses the gain_law and range
   limits at 3 sigma (section 4), with 2.77 dB, +8.58 dB and 21.66 dB with
   the segmented trim DACs at their centre codes (whole run at e60e4e5),
   3.41 dB, +8.99 dB and 22.6 dB with the binary DACs (whole run at 8aca739)
   and 1.89 dB, +8.64 dB and 22.0 dB before the DACs (whole run at a20a805). The
   per-stage common-mode repair ("doogain design review findings", section 4, and
   the note on parallel gain cells under ``doc/failures/``) removed the
   samples whose operating points had needed ngspice's transient fallback,
   which cut the law error from 3.34 dB but left the spread at both ends.
   The replica cell carries most of it. Its cascodes and input pair act on
   ``V_a`` alone, are not seen by the signal cells, and give about 4.4 dB
   sigma on the chain, followed by the PTAT mirror units and amplifier with
   1.2 dB at ``x = 1`` (threshold sensitivities of a nominal chain at tt,
   schematic). Three recorded attempts in the generator (larger feeds,
   outputs, equalizer and mirrors) cut the generator's own spread from 1.13,
   1.44 and 1.97 dB sigma to 0.43, 0.97 and 1.64 dB sigma at ``x = 0``,
   ``1/2`` and ``1``, but left the law error at 3.20 to 3.50 dB at 3 sigma
   (``signoff sim`` over 30 samples at tt, schematic). Closing the rows needs
   a replica with a smaller offset relative to ``V_a``. The attempts are
   described in the note on the gain-law spread under ``doc/failures/``. The
   model's law over 300 mismatch samples at tt gives 3.06 dB, +9.31 dB and
   22.93 dB at 3 sigma untrimmed, and 0.99 dB, -1.41 dB and 41.40 dB after
   the trim search (model record at commit 20262a6, described in "doogain
   long records", section 4).
   These rows judge the part as it comes, before trimming. With the gain
   cell's schematic, the law after the trim search of section 4.3 meets the
   gain_law and range limits at 3 sigma in the project's rows
   ``law_trimmed_error``, ``law_trimmed_low`` and ``law_trimmed_high``. With
   the drawn cell it fails (``gain-cell-layout`` below).

``noise`` (stretch)
   The input-referred noise at 5 MHz and full gain, an estimate from
   ``.noise``, misses 15 nV/rtHz at every corner. The row gates nothing.

``span`` (stretch)
   The widest span within 1 dB of a dB-linear line misses 50 dB at every
   corner. The cell's saturated gain caps it, as the plan expected, because
   50 dB needs a cell gain of 7.2 against ``gm_sat R_L`` of 6.5. The row gates
   nothing.

Crossing corners
   Each block's shortest testbench was run once, outside CI, at seven
   crossings of process, supply, temperature and passives (described in
   "doogain crossing corners"). The fast common-mode feedback path of the
   gain cell had no loop-gain crossover at ss_hot_lowrc (peak -0.1 dB at
   commit 17e081b). Since its pair was brought out of triode, the
   ``cmfb_loop`` testbench gives 62.8 deg there (``signoff sim`` at commit
   5b7a63d, schematic).
   The two gain-law misses at ss_cold_lowrc and ss_hot_lowrc closed after the
   ``I_A`` sink repair (0.71 dB and 0.38 dB, ``signoff sim`` of the ``law``
   testbench at commit 0fac86f, schematic with the extracted generator core).
   The crossings were not rerun after the repairs of the third design review
   (the per-stage slow common-mode integrator, the nulled offset integrator,
   the two-stage ``vcm`` buffer and the cascoded ``I_x`` mirror).

``gain-cell-layout``
   The gain cell is drawn and signed off alone (section 7), but the chain
   rows simulate its schematic. The chain on the drawn cell is failing: in
   its whole run with all eight cells taken from the extraction (commit
   ae5f838, outside CI) ``law_trimmed_error`` read 10.75 dB at 3 sigma
   against the gain_law limit of 1.0 dB, set by one of 30 samples, and
   ``trim_step`` read 0.222 dB against 0.2 dB. The cause is not yet
   diagnosed (the note on the extracted-cell chain under
   ``doc/failures/``).

9. Planted faults
=================

Each configuration carries planted faults, each a slip that a designer could
make. The sign-off run applies each patch to a copy of the project, redraws
the core in that copy for the layout fault, and requires the named row to
fail. The faults are listed below.

============== ================================= =============== ===============
Fault          Slip                              Configuration   Caught by
============== ================================= =============== ===============
divider_bias   tail of divider pair 2 mirrored   doogain         gain_drift
               from the constant-gm bias instead
               of the PTAT current, so the law
               no longer cancels the thermal
               voltage
stage3_load    res_high_po across the stage 3    doogain         model_agreement
               output that the replica does not
               share, so the servo cannot
               correct it
r1_short       metal1 strap across the first R1  expgen_core     core_span
               unit of the drawn core, so R1 is
               three units instead of four
trim_msb       the two top code pins of both     doogain         trim_reach
               trim DACs swapped, so code 512
               acts as code 256
============== ================================= =============== ===============

Every fault was caught in the runs of section 10. The figures of the faulty
copies are listed below.

============== ============================= ==================================
Fault          Row, worst figure             Run
============== ============================= ==================================
divider_bias   gain_drift, 2.33 dB at        e60e4e5, schematic with the
               ff_cold and 1.62 V (limit     extracted generator core
               1.5 dB)
stage3_load    model_agreement, 1.56 dB at   e60e4e5, model against the
               ff_hot (limit 0.5 dB)         schematic with the extracted
                                             generator core
trim_msb       trim_reach, -9.27 dB at       e60e4e5, schematic with the
               ss_hot (limit 0 dB)           extracted generator core
r1_short       core_span, 32.8 dB at ss_hot  e60e4e5, extracted core
               (limit 40 dB)
============== ============================= ==================================

10. What was run
================

The figures of section 4 and the curves of section 5 come from the whole run
of ``signoff run signoff/doogain.toml`` at commit e60e4e5 (38.8 minutes in
all, on a machine shared with a second job), at the five corners, with the
drift testbench at both supply limits, the headroom rows with 10 uA drawn
from and fed into the ``vcm`` pin, 50 mismatch samples at tt for the three
offset rows, 30 at tt for the law over mismatch untrimmed and after the trim
search and for the trim steps, 10 at tt for the trimmed drift and the
trimmed part at the extremes, and 30 at each of ss_cold and ss_hot for the
three headroom rows over mismatch. Its specification check took 1914 s and
ended OPEN, with 40 of 43 items passed and the three rows of the untrimmed
law over mismatch missed as listed. No operating point in that run needed
ngspice's transient fallback (where dynamic gmin stepping failed, true gmin
stepping completed). The three planted faults of the chain were caught in
413 s, and the run ended ``SIGNOFF OPEN``. ``core_span`` comes from the
whole run of ``signoff run signoff/expgen_core.toml`` at the same commit.
That run found no DRC violation, matched 51 devices and 10 ports in LVS,
extracted 399 fF of wiring capacitance on 4835 um2 of core, caught its
planted fault and ended ``SIGNOFF PASS``. The run at e60e4e5 was made
outside CI, and ``.ci/run`` runs the same configurations.

A whole run at commit 2e44005, before the model took the trim DACs, missed
``model_agreement`` at ss_cold (0.53 dB) and so could not judge the fault
``stage3_load``; the model was mended before the run at 8aca739 (described in
the note on the model's agreement at ss_cold under ``doc/failures/``).

The HD3 curve and the model's law over temperature in section 5, and the
model's law over mismatch in section 8, come from record runs outside CI,
described in "doogain long records". The following were not run: the law
and the other rows on a layout of any block but the generator core (the gain
cell is drawn and judged alone), the testbenches other than the shortest of each block at
the crossing corners, and, after the repairs of the third design review, the
crossings and every record except the offset loop's settling and the
``I_x`` mirror (the noise spectrum, HD3 against level and the model's law over
temperature and mismatch keep the commits that they name).
