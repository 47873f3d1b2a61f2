Trim DAC references that settle after hundreds of microseconds
==============================================================

A trimmed part powered up at its untrimmed gain for hundreds of
microseconds. Every transient testbench ran the DACs at code 512, where the
differential output is zero whether the references have settled or not, so
``powerup`` gave 19.948 dB and 19.947 dB at 79 us with the input trim at 400
and 640, while ``law`` at the same codes gave 14.3 dB and 27.4 dB at
``x = 1/2`` in steady state. In a 2 ms transient after the same supply ramp
(input code 640, output code 314, no signal) ``vgain`` was 1.126 V at 80 us
and settled at 1.087 V only after about 500 us at tt, and after about 1 ms at
ss_cold (schematic with the extracted core, commit 796ee98).

The input DAC's reference was 96 nA into a diode of 16 units, whose gate
line carried the 1039 units of the array and the centre sinks' copy. The
gate line is coupled to ``vdd`` through the gate capacitance of all of them,
so it rose with the supply ramp and then had to fall by the diode's V_SG,
about 1.5 V at 6 nA a unit, at 96 nA. In the DAC alone (input trim at code
640, ideal trim current ramped with the supply, tt) the output was below
0.1 % of its final value until 210 us, 58 % at 360 us and 99.3 % at 510 us
(commit 796ee98, schematic).

Fix: each half of the DAC has its own gate line and reference diode of 256
units, and the caller sinks 256 units from each (16 fingers of the
generator's 96 nA copy for the input trim). The diode then carries about
half the current of its gate line's load, where it carried 1.5 %, so the line
slews 16 times faster and settles with a time constant of about 1 us. The
trims' currents remain copies of the generator's ``vref`` current. In the
DAC alone under the same ramp the output is within 0.25 % of its final value
at 45 us and within 0.03 % at 55 us at tt (commit b2f1514, schematic).

In the chain after the ``powerup`` ramp with input code 640 and output code
659, the four DAC references, the generator's trim current and ``vgain`` are
within 10 uV of their final values at 60 us at tt (transient probe, commit
b2f1514, schematic with the extracted core).

The row ``trim_settle`` holds the tone gain of a trimmed part at 79 us after
the supply ramp within 0.2 dB of its settled gain at the same codes, at the
extreme code pairs found at test. At tt it gives 0.0006 dB for input 400
with output 314 (7.09 dB) and 0.022 dB for input 640 with output 659
(36.2 dB) (commit c1b5a17, schematic with the extracted core). The first
version of the testbench used the 30 mVppd tone of ``powerup``, which
compressed the output by 1.5 dB at 36 dB of gain, so the tone is now
4 mVppd.

At ss_cold the 4 mVppd tone still read 0.233 dB below the settled gain for
pair 2, which sets 41.0 dB there (commit 136a7aa). The record held -41.9 dBc
of HD3, so nearly all of it was compression of the tone against the
small-signal ``ac`` gain, not settling. The tone is now 1 mVppd, and the
same run gave 0.047 dB (commit 7ad4406).

The row at the corners is listed below (``trim_settle`` testbench, schematic
with the extracted core).

========= ========== ========== ========= ==================
Corner    Pair 1     Pair 2     Tone      Commit
========= ========== ========== ========= ==================
tt        0.0006 dB  0.022 dB   4 mVppd   ffe2666
ss_cold   0.025 dB   0.047 dB   1 mVppd   7ad4406
ss_hot    0.0012 dB  0.013 dB   4 mVppd   136a7aa
ff_cold   0.00004 dB 0.013 dB   1 mVppd   1f5cdeb
ff_hot    0.00003 dB 0.00004 dB 1 mVppd   0a8c988
========= ========== ========== ========= ==================

At tt and ss_hot the 4 mVppd tone gave -57.5 dBc of HD3 or less, so those
runs were not repeated. In a transient probe at ss_cold with the codes of
pair 2 and no tone, the four DAC references were within 10 uV of their
operating point at 66 us after the start of the supply ramp, and ``vgain``
within 1 mV at 55 us and within 0.1 mV at 80 us (commit 1f5cdeb, schematic
with the extracted core).

