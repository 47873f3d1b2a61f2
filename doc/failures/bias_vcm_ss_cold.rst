vcm buffer low at ss, -40 C
===========================

With the first cut of ``bias``, ``vcm`` was 1.2265 V at ss, -40 C and 1.62 V,
23 mV below its 1.25 V target (``signoff sim`` of the chain testbench,
schematic). At that corner the PMOS mirror of the buffer needs 1.32 V of V_SG
at w=8 l=1, which left its diode side, and so the drain of MB1, at 0.30 V
against a tail node at 0.24 V. MB1 ran at 57 mV of V_DS, and the pair settled
with about 20 mV of input error.

Fix: the mirror was widened to w=16 l=1. The buffer's phase margin with the
loop testbench stays at 48 to 55 deg over the five corners (53.6 deg before at
tt). The output is listed below (``signoff sim`` of the bias testbench at
each corner, schematic).

=========  ========
Corner     ``vcm``
=========  ========
tt         1.2469 V
ss_cold    1.2370 V
ss_hot     1.2451 V
ff_cold    1.2464 V
ff_hot     1.2540 V
=========  ========

The buffer is still 13 mV low at ss, -40 C. The rest of the error comes from
the mirror's V_SD mismatch and from the divider feed, which follows the bias
current while the divider follows 1/R.
