Offset loop lifts the passband through its Miller capacitors
============================================================

With the offset loop closed the passband at x = 1 was not flat. The gain
fell from 42.31 dB at 1 MHz to 41.16 dB at 20 MHz before the chain's own
roll-off, and at x = 1/2 from 19.52 dB to 19.19 dB. A copy of the top level
without the ``dcoc`` instance gave 41.59 dB from 0.1 MHz to 5 MHz, so about
0.7 dB of the ripple was the loop's.

The integrator is a Miller integrator, and each Miller capacitor also feeds the
input straight to the output. Its transfer is
H(s) = -(1 - sC/gm)/(sRC), with a right-half-plane zero at gm/C. The input
pair has gm = 86 uS at tt, so the zero lies at 1.4 MHz. Above it the
integrator passes a flat 1/(gm R) of the opposite sign, and the loop, which is
negative feedback below its 100 kHz corner, becomes weak positive feedback
across the passband.

The probe was an ``op`` and an AC run of the law harness at tt and x = 1 that
read gm of the input pair ``xm1`` and the integrator's own transfer from
``outp/outn`` to ``intp/intn``. The transfer fell at 20 dB/decade up to about
1 MHz and then levelled off between -42 dB and -44 dB from 2 MHz to 5 MHz,
which is 1/(gm R) = -42.8 dB for R = 1.6 Mohm, while its phase passed
-180 deg at 2.4 MHz instead of holding near -90 deg. The loop gain bench
(``dcoc_loop``) showed the same, -22.8 dB at 2.5 MHz with -185 deg. The lift
of 0.6 dB to 0.7 dB from 1 MHz to 3 MHz fits 1/(1 - |T|) for that loop gain.

Fix: a nulling resistor was placed in series with each Miller capacitor, one
res_high_po of w=1.41 l=60 a side (14.1 kohm at tt, the sheet and width of the
load array). The constant-gm bias makes gm of the input pair follow the same
sheet, so the resistor stays near 1.2/gm at every corner and the zero stays in
the left half plane. An ideal 11.6 kohm (1/gm) in a probe copy left 0.38 dB
of ripple at tt, because the input resistors' own capacitance to the substrate
and the integrator's output pole (gm over the output capacitance, near 10 MHz)
still lag. The zero's lead above 1/gm cancels that lag, and 17.5 kohm
(1.5/gm) began to cut the gain near 1 MHz at ff. Nothing else in the loop was
changed.

A first cut used a chain of four load-array units (w=1.41 l=14) a side. It
gave the same flatness, but in one of 50 mismatch samples of the offset bench
(seed 28) gmin and source stepping failed and ngspice fell back to its
transient operating point, which read 367 mV. The extra devices also move the
mismatch draws of every later instance, so the samples are not the same
circuits as before. The single device solved that sample by source stepping.

The table below gives the rows before the fix (commit 6a3e392) and after it
(commit 6c03871), from ``signoff sim`` of the ``flatness``, ``highpass`` and
``dcoc_loop`` benches on the schematic, with the extracted generator core in
``flatness`` and ``highpass``.

=========  ===============  ===============  ============  ============  ==========  ==========
Corner     Ripple before    Ripple after     Corner        Corner        Margin      Margin
           (dB)             (dB)             before (kHz)  after (kHz)   before      after
=========  ===============  ===============  ============  ============  ==========  ==========
tt         1.153            0.240            101.7         105.2         84.9 deg    89.6 deg
ss_cold    1.167            0.329            78.9          84.5          84.6 deg    89.3 deg
ss_hot     1.146            0.329            74.5          80.5          84.9 deg    89.6 deg
ff_cold    1.149            0.151            141.4         140.1         85.0 deg    89.6 deg
ff_hot     1.158            0.155            136.0         135.5         85.1 deg    89.7 deg
=========  ===============  ===============  ============  ============  ==========  ==========

The ripple is the largest of x = 0, 1/2 and 1 and falls at x = 1 in every
case. What remains is mostly the fall toward 20 MHz. The chain without the
loop already has 0.10 dB (ff_cold) to 0.20 dB (ss_hot) of ripple at x = 1
from its own poles.

Over 50 mismatch samples at tt after the fix, the offset rows read -5.47 mV
to +5.42 mV (offset), +6.31 mV (offset_driver_plus) and -6.44 mV
(offset_driver_minus) at 3 sigma, and every operating point was solved
without the transient fallback.
