Trim reach at 85 C and the mid-code carry
=========================================

The nine-bit trims met their reach at tt and at the cold corners but not at
the hot ones. ``trim_reach`` gave -0.97 dB at ss_hot and -0.05 dB at ff_hot,
because the output trim moved the gain at x = 0 only 15.4 dB up and the input
trim 23.8 dB down at x = 1, against 16.4 dB and 24.0 dB. A trim is a voltage
on res_high_po that holds over temperature, while the chain's dB per mV falls
as 1/T. The input trim's step at x = 1 was already 0.20 dB at tt and about
0.22 to 0.25 dB at the cold corners, so the range could not grow at nine
bits.

Fix, first cut: a tenth bit in ``trim_dac`` and a smaller unit, twelve
fingers instead of eight on the reference diode ``xtrd``. The reach held at
every corner, but the output trim's step across the mid-code carry
(511 to 512) came out 0.54 dB at ss_hot and 1.0 dB at ss_cold. Every
steering switch was w = 1, l = 0.5, and the top bit's 13 uA needed a gate
drive that lifted its source node to within the saturation voltage of vdd,
so the MSB source fell into triode at the slow corners and lost current.

Fix: from bit 5 up the switches grow with the bit (w = 2 to 32 in fingers of
2), and the reference diode has thirteen fingers. The ``trim_reach``
testbench (schematic with the extracted core, five corners) then gives a
reach margin of 1.65 dB at ss_hot and 2.88 dB at ff_hot, and a largest
single-code step of 0.188 dB (input trim at x = 1, ff_cold) and 0.092 dB
(output trim at x = 0, ss_cold).
