Gain model failed on mismatch samples that rail the servo
=========================================================

The first run of the model's law over 300 mismatch samples at tt was stopped
after 91 samples, because 4 of them had ended with an error and no law. In
each of the 4, the servo's target at ``x = 7/8`` or ``x = 1`` lay above the
replica's largest gain over the fixed vgain sweep of 0.85 V to 1.55 V, and
the model stopped there (``signoff sim bench/records/records.toml
model_law_mismatch --corner tt`` at commit 311dcc9, model fed by the
schematic with the extracted generator core).

Cause: the model solved the servo only inside a fixed sweep and did not
cover the servo's output clamps. Over mismatch the replica's output offset is
large against ``V_a`` at high ``x``, so its gain curve can stay below the
target, and the servo then rests on its upper clamp. The chain does the same,
which is part of the spread of the law over mismatch.

Fix: the generator deck of the model now pushes the servo's replica
stand-in 1 V each way and reads both clamps of ``vgain`` (0.53 V and 1.69 V
at tt). The replica is swept from clamp to clamp, and a target that the
replica never reaches leaves ``vgain`` on the upper clamp, one that it
exceeds already at the lower clamp leaves it on the lower. Sample 5, one of
the 4, then gives 51.8 dB at ``x = 1`` with ``vgain`` on the upper clamp.
The nominal model is unchanged within 0.002 dB at tt.
