Gain cell output common mode sat low
====================================

The first cut of ``gain_cell`` held its outputs at 1.12 V instead of 1.25 V at tt.
The CMFB branch was sized for a pfet_01v8 about three times stronger than the
kit's, so the trimmed load saturated at 28 uA against the 37 uA it had to supply.

Fix: the fixed loads were raised to six bias units (55 uA a side), the trimmed
loads were made six times the CMFB output branch at L = 1 (range 0 to 60 uA),
and the CMFB pair was widened. The output common mode is now 1.23 V at tt
(plain ngspice run of the cell alone, schematic). The remaining 20 mV comes from
the finite gain of the CMFB amplifier and is shared by the replica.

That remaining error was later removed by a slow CMFB path (see Gain cell
CMFB out of range at ss, -40 C).
