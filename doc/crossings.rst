==========================
doogain crossing corners
==========================

1. Crossings
============

The locked corners pair slow transistors with the low supply and high
resistance and capacitance, and fast transistors with the high supply and low
passives. A crossing is one of the other combinations that the
specification's ranges allow (1.62 V to 1.98 V, -40 C to 85 C, resistors and
capacitors both low or both high). Each block's shortest testbench was run
once at each crossing, outside CI, on the schematics with wire loads.

The crossings are defined below with the keys of the locked corners.

================  =======  =======  =======  =====  =====
Crossing          Process  Supply   Temp     res    cap
================  =======  =======  =======  =====  =====
ss_cold_hv        ss       1.98 V   -40 C    high   high
ff_hot_lv         ff       1.62 V   85 C     low    low
ss_cold_lowrc     ss       1.62 V   -40 C    low    low
ss_hot_lowrc      ss       1.62 V   85 C     low    low
ff_cold_highrc    ff       1.98 V   -40 C    high   high
ff_hot_highrc     ff       1.98 V   85 C     high   high
ff_hot_lv_highrc  ff       1.62 V   85 C     high   high
================  =======  =======  =======  =====  =====

The runs used a scratch configuration named ``crossings``, of kind models,
that defines these seven corners and copies the testbench entries of
``signoff/doogain.toml`` unchanged. It is not part of the project. signoff
accepted the corners without a locked file, and each testbench was run at
each crossing with the command below.

::

    signoff sim build/scratch/crossings.toml BENCH --corner NAME -j 1 \
        --out build/signoff/crossings.sim.BENCH.NAME

Every run was made at commit ``17e081b``, and no file under ``netlist/`` was
modified at the start or at the end of the runs. Later changes to the netlists
are not covered.

2. Results
==========

The figures of every testbench at every crossing are listed below, each with
the limit of its locked row (the specification's rows and the project rows of
``signoff/doogain.toml``) and whether it was met. ``vcm`` has no row and is
read from the steady-supply operating point of the ``startup`` testbench
(1.25 V nominal).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_cold_highrc
     - ff_hot_highrc
     - ff_hot_lv_highrc
   * - ``startup.time_us``
     - at most 20 us
     - 0.39 met
     - 0.36 met
     - 1.15 met
     - 0.83 met
     - 0.38 met
     - 0.00 met
     - 0.96 met
   * - ``vcm`` (startup, V)
     - no row
     - 1.245
     - 1.246
     - 1.234
     - 1.244
     - 1.246
     - 1.253
     - 1.246
   * - ``headroom.follower_vds_min_v``
     - at least 0.1 V
     - 0.506 met
     - 0.345 met
     - 0.128 met
     - 0.320 met
     - 0.530 met
     - 0.728 met
     - 0.368 met
   * - ``headroom.tail_vds_min_v``
     - at least 0.15 V
     - 0.265 met
     - 0.318 met
     - 0.266 met
     - 0.283 met
     - 0.329 met
     - 0.339 met
     - 0.339 met
   * - ``headroom.cm_error_max_mv``
     - at most 20 mV
     - 1.5 met
     - 4.3 met
     - 4.1 met
     - 6.2 met
     - 1.1 met
     - 1.8 met
     - 2.8 met
   * - ``headroom.vgain_margin_mv``
     - at least 100 mV
     - 594 met
     - 311 met
     - 436 met
     - 296 met
     - 613 met
     - 398 met
     - 340 met
   * - ``generator_loop.phase_margin_deg``
     - at least 45 deg
     - 72.9 met
     - 71.2 met
     - 68.6 met
     - 72.5 met
     - 73.3 met
     - 73.2 met
     - 73.5 met
   * - ``cmfb_loop.phase_margin_deg``
     - at least 45 deg
     - 69.7 met
     - 75.9 met
     - 71.4 met
     - no crossover, missed
     - 68.3 met
     - 75.2 met
     - 77.2 met
   * - ``servo_loop.phase_margin_deg``
     - at least 45 deg
     - 86.4 met
     - 78.3 met
     - 80.2 met
     - 77.4 met
     - 86.7 met
     - 85.7 met
     - 85.8 met
   * - ``dcoc_loop.phase_margin_deg``
     - at least 45 deg
     - 84.7 met
     - 85.2 met
     - 84.6 met
     - 84.9 met
     - 85.0 met
     - 85.2 met
     - 85.2 met
   * - ``vcm_loop.phase_margin_deg``
     - at least 45 deg
     - 53.9 met
     - 50.3 met
     - 50.9 met
     - 50.6 met
     - 54.6 met
     - 54.0 met
     - 55.2 met
   * - ``law.error_db``
     - at most 1.0 dB
     - 0.68 met
     - 0.44 met
     - 2.01 missed
     - 1.19 missed
     - 0.79 met
     - 0.31 met
     - 0.35 met
   * - ``law.gain_low_db``
     - at most 0 dB
     - -3.90 met
     - -1.59 met
     - 3.29 missed
     - 0.77 missed
     - -4.93 met
     - -3.44 met
     - -3.21 met
   * - ``law.gain_high_db``
     - at least 40 dB
     - 41.56 met
     - 41.76 met
     - 41.62 met
     - 42.00 met
     - 41.59 met
     - 41.69 met
     - 41.29 met
   * - ``bandwidth.min_mhz``
     - at least 60 MHz
     - 82.9 met
     - 99.1 met
     - 99.4 met
     - 95.9 met
     - 84.9 met
     - 81.4 met
     - 79.8 met

Of the 98 figures with a limit, 93 were met and 5 were missed. Every
simulation converged. The ``cmfb_loop`` run at ss_hot_lowrc gave no figure,
because its command exited with an error on three loop cases without a
crossover (section 3.2).

The closest figures that were met are the follower V_DS at ss_cold_lowrc
(0.128 V against 0.1 V) and the ``vcm`` buffer margin at ff_hot_lv (50.3 deg
against 45 deg). ``vcm`` is 16 mV low at ss_cold_lowrc.

3. Misses
=========

3.1 Gain law at ss with low passives
------------------------------------

The gain law misses at both slow crossings with low resistance and
capacitance. At ss_cold_lowrc the error is 2.01 dB and the gain at ``x = 0``
is +3.29 dB, and at ss_hot_lowrc they are 1.19 dB and +0.77 dB. The top of
the range holds (41.6 dB and 42.0 dB at ``x = 1``), so the law is lifted at
its low end and its slope falls to 39.9 dB against 45.9 dB at ss_cold_hv.

An operating point of the generator, servo and replica (the ``servo_loop``
harness without its loop break) shows where the low end moves. At ``x = 0``
the pnp core is balanced (``base_a`` 0.30 mV, emitter
difference 0.57 mV at ss_cold_lowrc), but the two halves of R_a carry
unequal currents. The table below gives the drop across each half at
``x = 0``, with the node ``sn_top`` of the ``ia_snk`` mirror in ``expgen``.

================  ==========  ==========  ========  ===========
Corner            Upper half  Lower half  ``V_a``   ``sn_top``
================  ==========  ==========  ========  ===========
ss_cold_hv        51.9 mV     51.6 mV     103.5 mV  1.588 V
ss_cold (locked)  52.5 mV     43.5 mV     96.0 mV   1.567 V
ss_cold_lowrc     52.4 mV     36.3 mV     88.7 mV   1.580 V
ss_hot_lowrc      70.6 mV     64.6 mV     135.2 mV  1.520 V
================  ==========  ==========  ========  ===========

The ``ia_snk`` feed (the PMOS ``xpn``, gated by ``vga``) drives the stacked
NMOS diodes of the 1 : 10 cascode sink. At 1.62 V and ss, -40 C the stack
needs about 1.58 V, so ``xpn`` is left 40 mV of V_SD and runs in triode. The
sink then takes less than ``I_A``, the difference flows into the ``vcm``
buffer, and ``V_a`` falls while the target ``V_b`` stays at 94.8 mV. The
servo sets the replica ratio 4.0 dB (chain) higher at ``x = 0`` than at
ss_cold_hv. Low resistance raises the PTAT current, and so ``I_A`` at
``x = 0`` and the stack's V_GS, which is why the miss follows the passives.
At ``x = 1`` ``I_A`` is about 4.5 times smaller, ``sn_top`` sits at 1.44 V
and the halves agree within about 1 %.

Most of the rest of the 7.2 dB between ss_cold_lowrc and ss_cold_hv at
``x = 0`` (2.7 dB) is the difference between the replica's large-signal gain
and the small-signal cells. The ``servo_loop`` testbench printed a cell gain 0.92 dB above the
replica ratio at ss_cold_lowrc and 1.77 dB below it at ss_cold_hv. The same
testbench at the locked ss_cold, at the same commit, gives a law error of
1.21 dB and -0.08 dB at ``x = 0``, with the same imbalance in R_a, so the
crossing widens a miss that ``signoff/pending`` already lists at ss_cold.

3.2 Fast CMFB path at ss_hot_lowrc
----------------------------------

The ``cmfb_loop`` command exited with the message below, and the row has no
figure at this crossing.

::

    loopgain cmfb: 3 case(s) without a crossover, first cmfb_stage1 x0: the
    loop gain never crosses 0 dB downward in the sweep (peak -0.1 dB)

The fast path, cut at the trimmed loads M8 and M9, peaks at -0.1 dB and
-0.3 dB near 3 MHz for stage 1 (``vgain`` 1.0 V and 1.3 V) and at 0.0 dB for
stage 3 at 1.3 V. Stage 3 at 1.0 V crosses at 3.0 MHz with 170 deg, and the
slow path gives 75.3 deg to 77.4 deg. At the locked ss_hot the same cases
peak at 8.2 dB to 9.6 dB and give 109 deg.

An operating point of stage 1 in the loop harness shows that the
constant-gm reference runs the cell about 39 % harder at low resistance. The
fixed load M6 carries 94 uA against 67 uA at ss_hot, M8 carries 13.3 uA
against 10.6 uA, the g_ds of M6 rises from 6.3 uS to 10.5 uS, and ``pcm``
falls from 0.53 V to 0.50 V. The likely cause is the lower common-mode
resistance at the outputs, which cuts the fast path's gain until the slow
path, which cancels it below its own crossover (0.87 MHz here), leaves no
band where it reaches unity. The common mode is still held by the slow path,
and the ``headroom`` testbench gives 6.2 mV of error at this crossing (limit
20 mV). The testbench counts a loop without a crossover as out of
regulation, so the figure is missed.

3.3 Reruns after the generator repairs
--------------------------------------

The I_A sink was repaired after these runs (lvt cascodes in the sink and
longer feed units, see ``doc/failures/expgen_sink_headroom.rst``), and the
core is now simulated from its extraction. The ``law`` and ``headroom``
testbenches were run again at both crossings with low passives, at commit
``0fac86f``, with the same command and the scratch configuration extended by
the core's ``[[cell]]`` entry. The table below gives their figures. Both law
misses are closed.

================  ==========  ============  =============  ==============
Crossing          law error   gain x = 0    gain x = 1     follower V_DS
================  ==========  ============  =============  ==============
ss_cold_lowrc     0.71 dB     -3.56 dB      41.82 dB       0.120 V
ss_hot_lowrc      0.38 dB     -3.33 dB      42.19 dB       0.313 V
================  ==========  ============  =============  ==============

The other figures of section 2 were not rerun after the repairs.

3.4 Fast CMFB path after the pair repair
----------------------------------------

The fast CMFB pair of the gain cell was in triode at both ss corners, and its
mirror was moved to lvt devices (see Gain cell CMFB pair in triode at the slow
corners). The ``cmfb_loop`` testbench was run again at ss_hot_lowrc with a
scratch configuration that holds this crossing and that testbench alone. At
commit 796ee98, before the repair, three cases still had no crossover (peaks
-0.3 dB to -1.6 dB). At commit 5b7a63d every case crosses over. The fast path
gives 117 deg at 10.7 MHz to 14.0 MHz, and the slow path of stage 1 sets the
figure at 62.8 deg (schematic). The other testbenches were not rerun at the
crossings.

4. Scope
========

Only the shortest testbench of each block was run, once per crossing, at the
nominal seed and without mismatch. The ``drift``, ``highpass``, ``offset``,
``hd3``, ``idle``, ``powerup``, ``noise`` and ``span`` testbenches were not
run at the crossings. The operating points in section 3 come from two scratch
decks run with the same configuration, and are not part of the project.
The comparisons with ss_cold and ss_hot come from the ``law`` and
``cmfb_loop`` testbenches and those decks, run in the same configuration at
corners with the locked keys.
