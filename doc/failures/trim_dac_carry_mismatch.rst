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
mismatch samples at tt, converts it to dB with the chain's own dB per code in
each half, and holds the largest at 0.2 dB at 3 sigma.

Its first testbench swept every code of two DAC copies by a DC sweep in the
same deck as the whole chain, and one sample had not finished after
23 minutes. The command testbench ``trim_dnl`` now runs two decks on one
core. The chain deck reads the gain 32 codes either side of the centre for
each trim. The DAC deck reads both DACs, outputs held at 1.25 V, at the 42
probe codes of every segment level and low bit, and every code is composed
from them. Ten more codes read directly agree with the composition within
1.2e-7 LSB, and in one sample a full sweep of all 1024 codes gave the same
largest and smallest steps to four digits. A sample takes 64 s to 102 s.

The first run of 30 samples at tt (commit ffe2666, schematic with the
extracted core) gave no figure, because 5 samples sat on the servo's upper
clamp at ``x = 1`` with the input trim at the centre, where the gain does
not follow the code. The input trim's window now moves down by 96 codes
while its top reading is above 50.5 dB, as the test program's search does,
and both halves then take the window's larger slope.

Over 30 samples at tt (commit 1f5cdeb, schematic with the extracted core) the
carries are mended. The results are listed below, with mean and sigma over
the samples.

================================ =============== ===============
Figure                           Input trim      Output trim
================================ =============== ===============
Largest step                     1.13 to 1.49    1.11 to 1.45
                                 LSB             LSB
Smallest step                    0.36 to 0.81    0.54 to 0.89
                                 LSB             LSB
dB per code, below centre        0.075 to 0.159  0.021 to 0.046
dB per code, above centre        0.081 to 0.163  0.041 to 0.085
Largest step in dB               0.148 mean,     0.073 mean,
                                 0.032 sigma     0.014 sigma
At 3 sigma                       0.243 dB        0.115 dB
================================ =============== ===============

The row misses at 0.243 dB, set by the input trim. Its dB per code at
``x = 1`` doubles from sample to sample, because it grows with the replica's
own gain at the centre code, and 12 of the 30 windows had to move off the
clamp. The trim's unit would have to shrink by about a fifth, or its worst
step by the same, to meet the row at 3 sigma, and the reach at ss_hot must
hold the smaller unit. Neither was tried.
An eleventh bit, or a finer unit near the centre of the input trim, would
keep the reach with a smaller step.
