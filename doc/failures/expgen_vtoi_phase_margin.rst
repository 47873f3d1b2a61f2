V-to-I converter loops short of phase margin
============================================

The loop gain bench of the generator (``tools/loopgain.py generator``) gave
40 deg of phase margin at ff_hot in both V-to-I converters of ``expgen``, with
the crossover at 16 MHz. The compensation capacitors ``xccc`` and ``xccr``
(MIM, w=10 l=10) were too small for the poles at the follower source and the
load mirror.

Fix: ``xccc`` and ``xccr`` were raised to w=30 l=30. The wider input pair and
the lower V-to-I resistor that mend the headroom at ss_cold (see the note on
V-to-I headroom) add phase lag, so w=20 l=20 alone gave only 52 deg at ff_hot.
The same run showed the emitter equalizer at 55 deg at tt for ``x = 1``,
where QA runs at about 0.2 uA and its emitter resistance puts the second pole
near 2 MHz. ``xcceq`` was raised from w=20 l=20 to w=40 l=40.

The margins below were measured with the generator_loop command bench
(``signoff sim``, schematic, committed ``bias`` block).

=========  ============  ==========  ==========  ==========  =========
Corner     Lowest (deg)  PTAT        V-to-I      V-to-I      Equalizer
                                     ctrl        ref
=========  ============  ==========  ==========  ==========  =========
tt         73.3          79.6        74.2        73.3        75.0
ss_cold    78.1          80.3        78.8        78.8        78.1
ss_hot     76.1          79.3        77.1        76.1        77.5
ff_cold    70.6          79.4        70.9        70.6        72.4
ff_hot     68.9          78.1        71.0        68.9        73.0
=========  ============  ==========  ==========  ==========  =========

The V-to-I crossovers are 2.9 MHz at tt and 3.9 MHz at ff_hot, and 0.45 MHz
at ss_cold for the equalizer.
