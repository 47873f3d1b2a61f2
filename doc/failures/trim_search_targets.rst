Trim search bends the law when it forces both ends
==================================================

The first trim search (attempt 1) solved the two codes for -3.0 dB at x = 0
and +43.0 dB at x = 1. Over 30 mismatch samples at tt (``law_trimmed``
testbench at commit b93cb1e, schematic with the extracted core) it held both
ends within 0.14 dB, but the law error was 1.19 dB at 3 sigma (limit 1.0),
with a worst sample of 0.96 dB. The residuals of the bad samples bowed, low
at both ends and up to +0.56 dB at mid-range.

The two trims have different shapes over x. The output trim moves the gain
by nearly the same number of dB at every x. The input trim moves the slope
and also the bow, about -0.2 dB of bow per dB of slope, because it acts
against ``V_a``, which falls exponentially with x. A sample whose own slope is
off, mostly from the generator's PTAT mirror and amplifier, can have its
slope corrected only by the input trim, so forcing both ends trades the slope
error for a bow. The replica's cascode offset, which the output trim must
absorb, bows the law as well (about +0.5 dB at mid-range for 4 mV at tt,
from a threshold shift of one cascode at three temperatures), and the output
trim has no bow to cancel it with.

Attempt 2 held the law's level (the mean of its ends) at 20 dB and its bow
(the midpoint over that mean) at the untrimmed nominal's 0.38 dB. The law
error fell to 0.61 dB at 3 sigma, but the slope was left free and its sigma
rose to 2.5 dB, so the ends missed the range at 3 sigma (+0.83 dB at x = 0
and 39.1 dB at x = 1), although every one of the 30 samples stayed inside
it.

Attempt 3 holds the level at 20 dB and a blend, the bow minus 0.2 times the
slope error against 46 dB, at the nominal's 0.38 dB. With that weight the
input trim splits a sample's error evenly between bow and slope. Over the
same 30 samples it gave a law error of 0.92 dB at 3 sigma, -0.99 dB at
``x = 0`` and 40.88 dB at ``x = 1``, all met. With the trim references
moved to the generator's ``vref`` current (note on the trimmed drift), the
same search gave 0.75 dB, -1.08 dB and 41.15 dB (``law_trimmed`` testbench
at commit 3094755, schematic with the extracted core).

The blend target follows the untrimmed nominal. The divider's full-scale
repair took the nominal's blend from 0.38 dB to 0.28 dB (``law`` testbench at
tt, commit dfa2140), and the search now aims at 0.28 dB.

A trim that copies the cascode offset's own shape, a differential voltage on
the replica's two cascode gates, would remove the trade. It needs the replica
to have its own cell with split cascode gates and was not built.
