=====================
doogain long records
=====================

1. Records
==========

Records too long for CI are make targets, run outside CI. Each is listed
below with the run that made it and its result, failures included.

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - Run
     - Result
   * - Input noise spectrum at full gain, 100 kHz to 200 MHz, from
       ``.noise``
     - ``make records``
     - ``signoff sim bench/records/records.toml noise_spectrum --corner
       tt`` at commit 0fac86f, schematic with the
       extracted generator core
     - 23.3 nV/rtHz at 5 MHz, against 15 nV/rtHz of the stretch row (missed)
   * - HD3 against output level at 20 dB, 100 to 800 mVppd
     - ``make records``
     - ``signoff sim bench/records/records.toml hd3_level --corner tt`` at
       commit 50724d3, schematic with the extracted generator core, then
       ``tools/hd3_level.py``
     - -68.4, -56.7, -50.0, -45.5, -40.2 and -38.6 dBc at 100, 202, 305,
       412, 638 and 881 mVppd (``doc/plots/hd3_level.png``)
   * - Stretch rows ``noise`` and ``span`` at every corner
     - ``make signoff``
     - every whole sign-off run prints them
     - missed, see ``signoff/pending``
   * - Law at fine steps of x over -40 C to 85 C, from the model
     - none yet
     - not run
     - the model's bench takes its block simulations at the corner's own
       temperature only, so this record is not built yet
   * - Law over 300 mismatch samples, from the model
     - none yet
     - not run
     - the model has no mismatch input yet, so this record is not built yet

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
