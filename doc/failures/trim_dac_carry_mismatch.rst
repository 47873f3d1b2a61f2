Trim DAC carries under mismatch
===============================

The ten-bit trim DACs were binary weighted, and ``trim_step`` judged only a
DAC without mismatch, where every carry is one LSB by construction. The
output DAC alone over 30 mismatch samples at tt gave a step of -0.77 to
+3.73 LSB at the 511 to 512 carry (sigma 0.83 LSB, nominal 0.997 LSB), so
some samples were not monotonic there, and -0.23 to 2.06 LSB at the 255 to
256 carry (commit 796ee98, schematic). At the input trim's 0.124 dB a code
at tt and 0.188 dB at ff_cold a 3.7 LSB carry is 0.46 dB to 0.70 dB, against
the row's 0.2 dB. The trim search starts at code 512, so a median part lands
near that carry.

A unit was w=2 l=8 in weak inversion, about 2.2 % current sigma at 6 nA, and
the mid-code carry sets all 1023 units against each other.

Fix: the top five bits are thermometer-coded into 31 segments of 32 units,
so a carry sets at most 63 units against each other, and the unit is w=1
l=20, about 1.6 % at 6 nA and 1.0 % at 24 nA (40 units over three seeds at
tt, schematic). In the DAC alone with the input trim's currents, three
mismatch seeds at tt gave a largest step of 1.12 to 1.28 LSB and a smallest
of 0.66 to 0.78 LSB over all 1023 steps (commit b2f1514, schematic).

The row ``trim_step`` now reads every step of both DACs in each of 30
mismatch samples at tt (``trim_dnl`` testbench), converts it to dB with the
chain's own dB per code in each half, and holds the largest at 0.2 dB at
3 sigma.

The row is not met yet. Over 3 samples at tt the largest step reads 0.12 dB
to 0.19 dB, 0.262 dB at 3 sigma (``signoff sim`` of ``trim_dnl`` at commit
4685d0e, schematic with the extracted core). Every sample's largest step is
on the input trim at ``x = 1``, where the chain moves 0.10 dB to 0.16 dB a
code, so the DAC's largest step of 1.21 to 1.28 LSB is enough to miss. The
first figure of the testbench, 0.11 dB over 4 samples, was wrong, because its
chain deck read the input trim at ``x = 0`` after a reset. A smaller input
unit would cut the input trim's reach below its need (28.7 dB down at ss_hot
against 24.0 dB, so at most 16 % less unit). The fix needs an eleventh bit or
a finer unit near the centre of the input trim.

