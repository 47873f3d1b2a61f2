Offset loop range short at ss, -40 C
====================================

The first cut of ``dcoc`` had tails of 1.5 bias units (15 uA a side). The
constant-gm reference gives about 0.55 of its typical current at ss, -40 C,
and the closed-loop run at that corner showed 7.4 uA in each transconductor
tail. Fully steered, that is 15 uA of differential current, or about 105 mV at
the stage 1 output. The loop needs about 120 mV there at 40 dB (the chain's own
offset at 4 sigma plus 10 mV of driver offset), so it would have run out of
current before the integrator reached its output limit.

Fix: the tails were raised to two bias units (20 uA a side at tt, about 10 uA
at ss, -40 C), and the integrator and its common-mode amplifier were halved to
stay near the block's current budget. The loop now settles with up to 40 mV of
differential DC offset at the chain input at ss, -40 C and 1.62 V, against
about 25 mV needed (``signoff sim`` of the closed-loop scratch deck at
ss_cold, schematic).
