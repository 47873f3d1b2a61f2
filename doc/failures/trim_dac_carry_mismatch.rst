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

Attempt 1: the top five bits were thermometer-coded into 31 segments of 32 units,
so a carry set at most 63 units against each other, and the unit was w=1
l=20, about 1.6 % at 6 nA and 1.0 % at 24 nA (40 units over three seeds at
tt, schematic). In the DAC alone with the input trim's currents, three
mismatch seeds at tt gave a largest step of 1.12 to 1.28 LSB and a smallest
of 0.66 to 0.78 LSB over all 1023 steps (commit b2f1514, schematic).

The row ``trim_step`` reads every step of both DACs in each of 30
mismatch samples at tt, converts it to dB with the chain's own dB per code in
each half, and holds the largest at 0.2 dB at 3 sigma.

Its first testbench swept every code of two DAC copies by a DC sweep in the
same deck as the whole chain, and one sample had not finished after
23 minutes. The command testbench ``trim_dnl`` runs two decks on one
core. The chain deck reads the gain 32 codes either side of the centre for
each trim. The DAC deck reads both DACs, outputs held at 1.25 V, at every
segment level and at each low bit alone in each part of the range, and every
code is composed from them. With attempt 1, ten more codes read directly
agreed with the composition within 1.2e-7 LSB, and in one sample a full
sweep of all 1024 codes gave the same largest and smallest steps to four
digits. With attempt 2 the check codes agree within 1.5e-4 LSB.

The first run of 30 samples at tt (commit ffe2666, schematic with the
extracted core) gave no figure, because 5 samples sat on the servo's upper
clamp at ``x = 1`` with the input trim at the centre, where the gain does
not follow the code. The input trim's window now moves down by 96 codes
while its top reading is above 50.5 dB, as the test program's search does.

Over 30 samples at tt (commit 1f5cdeb, schematic with the extracted core)
attempt 1 held every step to 1.11 to 1.49 LSB, but the row read 0.243 dB at
3 sigma, set by the input trim's 0.08 dB to 0.16 dB a code at ``x = 1``.
Its decoder also cost 510 devices a DAC, which made the whole run longer
than CI allows (note on the trim DAC and the length of a whole run).

Fix
---

Attempt 2 decodes only the top three bits, into seven segments of 64 units
that steer between the outputs. The seven low bits are a binary set that
steers to ``outp`` or to ``vss``, so a segment moves the difference by 128
units and a low bit by its own, and a carry sets 383 units against each
other. The unit is w=2 l=20. Each DAC has 121 devices.

Each DAC has two gate lines. Segments below a split code sit on ``ref``, the
rest on ``refu``, and the binary set's gate line follows the segment being
filled through two transmission gates. The caller sets each line's unit, so
the input trim has 6.0 nA a code from code 256 up and 14 nA below it. Near
the centre its step is half that of attempt 1, and its coarse lower quarter
keeps the reach at ss_hot, where a code moves the gain least. An idle low
bit dumps its current to ``vss``, because it would otherwise change the
current in ``outn`` when the set changes lines at the split.

In the DAC alone over 30 mismatch samples at tt, with ideal reference
currents and the outputs held, the largest step at 3 sigma was 1.81 LSB for
the output trim and 1.90 LSB for the input trim with w=2 units, 1.92 and
2.22 LSB with w=1 units (probe at commit 098fb11, schematic).

``trim_dnl`` reads each part of a trim's range with the chain's own dB per
code there. The input trim's coarse part is read from a second window at
codes 160, 192 and 224 at ``x = 1``, near its top, where a coarse code moves
the gain most. Over 30 samples at tt (``signoff sim`` at commit f2bf659,
schematic with the extracted core) the row is met, as listed below with the
range over the samples.

================================ =============== ===============
Figure                           Input trim      Output trim
================================ =============== ===============
Largest step                     1.07 to 1.70    1.10 to 1.70
                                 LSB             LSB
Smallest step                    0.21 to 0.94    0.26 to 0.98
                                 LSB             LSB
dB per code, lower part          0.075 to 0.120  0.024 to 0.045
dB per code, upper part          0.046 to 0.086  0.045 to 0.085
Largest step in dB               0.080 to 0.145  0.050 to 0.100
At 3 sigma, both trims           0.168 dB
================================ =============== ===============

The input trim's coarse part sets the figure in most samples.
