Segmented trim DAC and the length of a whole run
================================================

A segmented trim DAC was built to mend three findings of the fourth design
review (reference settling, the output trim's dead zone and the carries
under mismatch). Each DAC had five binary low bits, 31 thermometer segments
of 32 units decoded by static CMOS gates, units of w=1 l=20 and two gate
lines of 256-unit diodes. It met ``trim_settle`` at every corner and
``trim_reach`` with a 50 mV clamp check at every corner, and held every step
to 1.11 to 1.49 LSB over 30 samples (commits b2f1514 to 0a8c988, schematic
with the extracted core). Its ``trim_step`` over mismatch still missed at
0.243 dB against 0.2 dB, set by the input trim's step at ``x = 1``.

Cause
-----

Each DAC has 510 devices, so the two of them tripled the device count of
the chain. A ``law`` run at tt took 84 s against 32 s, and the transient
testbenches grew more. In a whole sign-off run of the merged chain at commit
fe58ae8, started on a clean clone, ``powerup`` took about 18 minutes a
corner, ``drift`` about 12 minutes a run and ``law_trimmed`` about 3.7
minutes a sample. After 75 minutes about 600 core-minutes had been spent and
about as much was left (``trim_settle``, the mismatch testbenches and the
planted faults), which would have outlasted the two hours that CI allows.
The run was stopped and gave no verdict.

Fix
---

The DAC was taken out of the chain for a while (commit 6f4a144), and then
replaced by one whose decoder takes only the top three bits (note on the
carries under mismatch). Its segments, its binary set and its diodes are
each one multi-finger device, so each DAC has 121 devices, of which 52 are
the decoder's gates and 14 the low bits' inverters. With it a ``law`` run
at tt takes 34 s against 32 s with the binary DAC, and a ``powerup`` run at
ss_cold 246 s against 211 s in the whole run at 6f4a144, on a machine shared
with other runs (``signoff sim`` at commit 098fb11, schematic with the
extracted core).
