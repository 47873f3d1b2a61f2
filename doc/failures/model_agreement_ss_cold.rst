Model agreement at ss_cold with the trim DACs
=============================================

The row ``model_agreement`` compares the behavioural model's law with the
transistor chain's at the nine control points, at most 0.5 dB at every
corner. Before the trims (whole run at commit a20a805) the two agreed within
0.07 dB at every corner. With the trim DACs on the replica at their centre
codes, the chain's law at ss_cold lay below the model's at every control
point, by 0.19 dB at ``x = 1`` to 0.43 dB at ``x = 0``, and the chain's
``vgain`` lay 1.0 to 1.7 mV below the model's servo solution. The gap is
0.45 dB with the nine-bit DACs (``signoff sim`` of the ``model`` testbench at
ss_cold, commit 2b5c37f) and 0.53 dB with the ten-bit DACs (whole run at
commit 2e44005), so the row was missed at ss_cold only. At the other corners
it is 0.14 to 0.28 dB in that run.

The model's law at zero codes is the same before and after the model took
the trims: the model at commit 2b5c37f against the chain at 2e44005 gives the
same 0.53 dB. So the gap came from the chain's DACs at their centre codes,
by a path that the model did not take.

Attempt 1: the model takes the chain's centre codes, with each DAC output's
current from its own deck (outputs held at ``vcm``) added at the replica's
inputs and outputs, as in the trim search. Alone, it moved the model's
``vgain`` by only 0.2 to 0.7 mV, and in the wrong direction at the slow
corners: 0.62 dB at ss_cold and 0.34 dB at ss_hot, 0.10 dB and 0.06 dB at
ff_cold and ff_hot (``signoff sim`` of the ``model`` testbench at the five
corners, on commit 2e44005). It is kept as part of the fix below.

Probe: the generator deck loaded its ``itrim`` port with a 0.6 V source where
the chain has the diode ``xtrd``. With ``xtrd`` in the deck the figure at
ss_cold did not move (0.533 dB).

Probe: an operating point of the chain at ``x = 0`` (model testbench's chain
deck at commit 2e44005, device currents printed). The replica's two inputs
and two outputs sit about 100 mV apart, and the half-scale sinks of each DAC,
whose outputs the model's DAC deck holds at ``vcm``, differ by their output
conductance: 48 nA (output trim) and 19 nA (input trim) at ss_cold, against
52 nA and 22 nA at tt, where the row holds at 0.15 dB. This effect is the
same at both corners, so it is not the main cause of the gap at ss_cold.

Probe: the model's replica deck at ss_cold, ``x = 0``, with its inputs'
common mode moved 2.3 mV below ``vcm``, as the chain's are. The servo's
``vgain`` fell by 2.2 mV, more than the whole gap. Each DAC's half-scale
sinks draw more than half of its sources' current (the input trim's outputs
sink 0.26 uA each at its centre code), and this common-mode current flows
through the servo's resistor networks and lowers the replica's input common
mode, on which the replica's gain depends strongly at the slow corners.

Fix: the generator deck also measures the common-mode shift of the replica
inputs per ampere into each of them (about 5.0 kohm at ss_cold), the model
moves the replica's input common mode by the input trim's currents, and the
``model`` testbench takes the chain's centre codes. The row then gives
0.146 dB at tt, 0.256 dB at ss_cold, 0.149 dB at ss_hot, 0.173 dB at
ff_cold and 0.103 dB at ff_hot (``signoff sim`` of the ``model`` testbench
at the five corners, schematic with the extracted generator core, on commit
c3d377e with the fix).

The replica's sensitivity to its input common mode is left as it is. The
trim search absorbs the sinks' systematic current, and the common mode of
the servo's networks is set by ``vcm``.
