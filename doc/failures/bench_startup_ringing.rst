Start-up bench read integration ringing as a slow tail
======================================================

After the generator's feed and mirror units were enlarged, the ``startup``
bench failed at ss_cold with the generator's supply current still outside
1 % of its final value at the end of the 60 us record. The current stepped
between 77.9 uA and 78.7 uA from one 20 ns step to the next for the whole
last 10 us, while every node of the generator moved by less than 1 uV over
the same time (``signoff sim`` of a probe copy of the bench at ss_cold,
schematic).

Cause: the trapezoidal rule's step-to-step ringing on the current of the
supply's ammeter, not a circuit oscillation.

Fix: the bench integrates with Gear's method. The generator's current then
ends within 3e-10 of its steady-supply value, and the start-up time is
6.6 us at ss_cold, 3.8 us at tt and 5.8 us at ss_hot.
