Parallel gain cells fought over one common mode
===============================================

Stage 2 is two ``gain_cell`` instances and stage 3 four, each stage on one
output pair. Every instance integrated its own CMFB error on its own ``slw``
node, and integrators in parallel on one node cannot all meet their own
targets. With mismatch, one regulated and the others ran towards a rail. Over
5 mismatch samples at tt and ss_cold, ``slw`` of the stage 2 and 3 instances
spread from 0.10 V to 1.64 V, the ``xm6`` load of a stage 3 instance carried 0
to 240 uA against about 70 uA nominal, and a stage output sat up to 36 mV from
``vcm``. In the whole run 6 of the 30 ``law_mismatch`` samples reached some of
their operating points only by ngspice's transient fallback, which the nominal
runs never did.

First attempt
-------------

``slw`` was made a port shared by the instances of a stage, so their current
copies summed on one node and a stage had one integrator. The operating point
was no longer singular, but the integrator nulled the difference of two
1/32 copies of the CMFB branch currents. The copies sat in weak inversion on
4 to 8 um2, and the CMFB pair (w=1 l=4) converts a branch-current error to a
large input error because of its low gm. Over 30 samples at ss_cold
(``headroom_mismatch`` bench on an uncommitted working copy, schematic with
the extracted core) the output
common mode was up to 60.6 mV from ``vcm`` (28 of 30 samples over 20 mV) and a
PMOS load was 56 mV into triode.

Fix
---

The current copies were removed from the cell. Each stage and the replica now
have one ``cm_slow`` integrator, a five-transistor OTA that compares the
stage's shared resistor midpoint with ``vcm`` and drives the shared ``slw``
node, which carries one CS unit for each cell. Its offset (pair w=1 l=20, lvt
mirror w=2 l=16) is the stage's common-mode error at DC. A first cut with a
standard-threshold mirror left the pair's diode-side drain at 0.1 V of V_DS
and gave a systematic error of 32 mV at tt, so the mirror is lvt.

After the fix, in the whole run at a20a805 (``headroom_mismatch`` bench, 30
samples at each of ss_cold and ss_hot, schematic with the extracted core), the
largest common-mode error is 8.3 mV, the lowest load V_SD margin 0.092 V and
the lowest tail V_DS 0.228 V, with no transient fallback in any sample. The
lowest margin of the common-mode loops fell from 68.3 deg to 47.0 deg
(``cmfb_loop`` at ss_cold, stage 1 slow loop, same run), because the OTA's
mirror adds a pole near the slow loop's crossover. CS was doubled to 1.46 pF
a cell and the OTA tail halved to 0.17 uA to keep that crossover near 1 MHz.

With the stages now exactly on ``vcm``, the signal cells at 5 MHz lost 0.29 dB
each in stages 2 and 3 against the replica, because the cell's gain follows
its input common mode. The chain at ``x = 1/2`` fell from 19.42 to 18.84 dB
(law bench, tt, uncommitted working copy against 6a3e392) and the powerup
bench from 19.55 to 18.97 dB, under the 19 dB
of the whole-circuit row at tt. R_b went back from 24 to 25 units, which lifts
the chain by about 1.06 dB at every control point.

The headroom testbench had carried a starting guess for ``vcm`` because its
``x = 0`` operating point with 10 uA fed into the pin needed source stepping
or the transient fallback at tt and ff_cold. With one integrator per stage it
solves at every corner without the guess, so the guess was removed.
