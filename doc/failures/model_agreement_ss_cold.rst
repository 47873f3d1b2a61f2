Model agreement at ss_cold with the trim DACs
=============================================

The row ``model_agreement`` compares the behavioural model's law with the
transistor chain's at the nine control points, at most 0.5 dB at every
corner. Before the trims (whole run at commit a20a805) the two agreed within
0.07 dB at every corner. With the trim DACs on the replica at their centre
codes, the chain's law at ss_cold lies below the model's at every control
point, by 0.19 dB at ``x = 1`` to 0.43 dB at ``x = 0``, and the chain's
``vgain`` lies 1.0 to 1.7 mV below the model's servo solution. The gap is
0.45 dB with the nine-bit DACs (``signoff sim`` of the ``model`` testbench at
ss_cold, commit 2b5c37f) and 0.53 dB with the ten-bit DACs (whole run at
commit 2e44005), so the row is missed at ss_cold only. At the other corners
it is 0.14 to 0.28 dB in that run.

The model's law at zero codes is the same before and after the model took
the trims: the model at commit 2b5c37f against the chain at 2e44005 gives the
same 0.53 dB. So the gap comes from the chain's DACs at their centre codes,
by a path that the model does not take.

Attempt 1: the model takes the chain's centre codes, with each DAC output's
current from its own deck (outputs held at ``vcm``) added at the replica's
inputs and outputs, as in the trim search. It moved the model's ``vgain`` by
only 0.2 to 0.7 mV and in the wrong direction at the slow corners: 0.62 dB at
ss_cold and 0.34 dB at ss_hot, 0.10 dB and 0.06 dB at ff_cold and ff_hot
(``signoff sim`` of the ``model`` testbench at the five corners, model change
on commit 2e44005, not committed).

Probe: the generator deck loaded its ``itrim`` port with a 0.6 V source where
the chain has the diode ``xtrd``. With ``xtrd`` in the deck the figure at
ss_cold did not move (0.533 dB).

Open: the DACs' currents with the outputs at ``vcm`` do not explain the gap,
so the next step is to compare the chain's replica node voltages and the DAC
output currents in the chain itself at ss_cold against the model's decks.
The row stands in ``signoff/pending`` with its figure, and so does the
planted fault ``stage3_load``, which is judged by this row and cannot be
judged while the row fails without it.
