Trim DAC bits off their binary weights
======================================

The first cut of ``trim_dac`` drew each bit's source as one device of width
2, 4, ... 512 um at l = 8. In the chain at tt, code 256 of the output trim
put the chain 3.1 dB below its untrimmed gain at every x. An ``op`` of the
law harness read the LSB device at 30.5 nA against a reference of 231 nA over
16 units (14.4 nA a unit), while the MSB carried 256 units exactly. The
narrow devices fall into another model bin of the kit's pfet_01v8 than the
wide ones, and plain widths put the LSB at about twice its share. The half-
scale NMOS sinks, drawn the same way, ran 30 % high.

Fix: every bit and the reference are now fingers of w = 2 (``nf``), so all of
them sit in the unit's bin. The LSB then read 11.53 nA against a unit of
11.57 nA, and the MSB 255.8 units. The sinks ran 5 % high from their V_DS,
about 0.5 V above their diode's, and went from l = 4 to l = 8. Code 256 then
left the law within 0.1 dB of the untrimmed one (``law`` testbench at tt,
schematic with the extracted core).
