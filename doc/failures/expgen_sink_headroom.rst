I_A sink fell short at slow and cold
====================================

The replica's input is ``I_A`` through R_a, fed by a source into ``ia_src``
and a sink out of ``ia_snk``, with the midpoint held on ``vcm``. The sink is a
1 : 10 NMOS mirror fed by its own PMOS unit ``xpn``. Its input stacked two
nfet_01v8 diodes, about 1.57 V at ss, 1.62 V and -40 C, which left ``xpn``
40 mV to 0.1 V of V_SD, so the feed ran in triode.

At ``x = 0`` the lower half of R_a then carried 43.5 mV against 52.5 mV in
the upper half at ss_cold, 61 mV against 65 mV at 27 C and 72 mV against
75 mV at 85 C. The replica input fell with temperature by more than the
generator's ratio moved, so the servo lifted the low end of the law at cold.
This one fault carried most of ``gain_drift`` (2.25 dB at ss and 1.62 V) and
the ``gain_law`` miss at ss_cold (1.21 dB), and it set the law misses at the
slow crossings with low resistors (``doc/crossings.rst``).

An analysis copy of the generator with an ideal sink (a current-controlled
source copying ``ia_src``, never part of the product) gave 0.68 dB of drift at
ss and 1.62 V, which showed that the rest of the chain was not the cause.

Three repairs were tried, each in a scratch copy of the generator with the
first-cut unit sizes (``signoff sim`` of the ``drift`` bench at ss_cold and
1.62 V, schematic):

============================================== ================ ================
Sink                                           upper / lower    drift, ss 1.62 V
                                               at -40 C, x = 0
============================================== ================ ================
stacked diodes (first cut)                     52.5 / 43.5 mV   2.25 dB
self-cascode input, one V_GS                   52.5 / 61.3 mV   1.85 dB
PMOS cascodes on every feed and output, lvt    51.4 / 51.4 mV   0.65 dB
NMOS cascode in the sink
============================================== ================ ================

The self-cascode gave the feed room, but the feed then sat at 0.77 V of V_SD
against 0.3 V at the outputs, and the drain-induced barrier lowering of the
w=8 l=2 units put the sink 17 % high.

Fix: the sink's cascode diode and output cascode are nfet_01v8_lvt, which
drops ``sn_top`` to 1.42 V at ss_cold and ``x = 0``, and the feed and output
units are now w=31 l=6 (see the note on the law's spread over mismatch), so
their drain-induced barrier lowering is small. ``ia_snk`` matches ``ia_src``
within 1 %, and the PMOS cascodes were not needed. With this netlist and the
V-to-I load repair, the drift bench gives 0.19 dB at ss and 1.62 V, 0.32 dB
at tt and 1.62 V and 0.42 dB at ff and 1.98 V (``signoff sim`` with
``--at vdd``, schematic).
