vcm buffer could not feed its own divider
=========================================

The first cut of the ``vcm`` buffer gave 1.16 V instead of 1.25 V at tt. A
single-stage OTA delivers no net current at balance, and the feedback divider
drew 18 uA, close to half the tail current, so the pair ran far out of balance.

Fix: the divider was rebuilt from higher-value res_high_po units (4.6 uA), a
PMOS bias unit now sources that current into the output, and the input pair was
widened. The output is 1.245 V at tt (plain ngspice run of the bias block,
schematic).
