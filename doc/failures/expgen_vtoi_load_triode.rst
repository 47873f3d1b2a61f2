Control V-to-I lost its gain near x = 0 when hot
================================================

At 85 C the gain at ``x = 0`` rose by 1.0 dB at tt and 1.7 dB at ff over its
27 C value, with the I_A sink already repaired. The control V-to-I converter
left ``vc_src`` at 10.6 mV with its input at 0 V at ff and 85 C (5.5 mV at
ss), and 4.5 mV high at ``x = 1/8``, so the generator read ``x`` about 0.04
too high at the low end (``signoff sim`` of a probe deck at ff_hot, schematic).

Cause: the load mirror (nfet w=2 l=8 at 5 uA) ran in strong inversion, with
its diode at 1.05 V and a saturation voltage near 0.45 V. Near ``x = 0`` the
follower's gate, which is the amplifier's output, sits at 0.33 V to 0.42 V,
so the mirror's output device was in triode and the amplifier had almost no
gain there.

Fix: both V-to-I load mirrors are now w=8 l=8. The diode drops to 0.73 V and
the saturation voltage to about 0.2 V, so the output device stays saturated
down to the follower's cut-off. ``vc_src`` is 2.3 mV at ``x = 0`` and 1.0 mV
high at ``x = 1/8`` at ff and 85 C. The mirror's area grows four times, so its
share of the input offset stays near 0.3 mV sigma. Together with the sink repair, the
drift bench gives 0.19 dB at ss and 1.62 V, 0.32 dB at tt and 1.62 V and
0.42 dB at ff and 1.98 V (``signoff sim`` with ``--at vdd``, schematic).
