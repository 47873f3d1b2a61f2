Trim search that read the servo's clamp after a Newton step
===========================================================

With the first segmented DACs, one of 30 samples of ``law_trimmed`` at tt
(sample 9) used all ten code pairs and ended 2.3 dB off its targets
(``signoff sim`` at commit ffbfb36, schematic with the extracted core). One
Newton step had put the servo on its upper clamp at ``x = 1``, where the
gain no longer follows the input trim. The Broyden update then took the
clamped readings as a sensitivity, and every later step was wrong. That
sample alone set ``law_trimmed_low`` at +0.27 dB and ``trimmed_extreme_low``
at +3.48 dB at 3 sigma, both above their 0 dB limit, while the other 29
samples lay from -4.52 dB to -2.02 dB at ``x = 0``.

The search lowered the input code only at the centre, before its probes, so
a clamp met later went unnoticed.

Fix
---

A Newton step whose reading at ``x = 1`` is above 50.5 dB is halved back
towards the last pair read off the clamp. The clamped pair is neither kept
as the best nor used for the Broyden update, and the search ends if halving
no longer changes a code. The test program in ``bench/trim.inc`` and the
model's ``trim_search`` do the same, and a test of the model holds a linear
chip whose solution lies past a clamp to the halved step.

With the present DACs, over 30 samples at tt (``signoff sim`` of
``law_trimmed`` at commit f2bf659, schematic with the extracted
core), no sample met the clamp after its probes. The law error reads 0.57 dB,
the gain at ``x = 0`` -1.45 dB and at ``x = 1`` 41.34 dB at 3 sigma. The
worst miss of the search's targets was 0.34 dB (sample 3), where the codes
circled within 14 codes of the centre for ten pairs.
