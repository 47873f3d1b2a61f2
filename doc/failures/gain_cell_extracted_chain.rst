Chain on the extracted gain cell failed its trimmed rows
========================================================

The first whole sign-off run of ``signoff/doogain.toml`` with all eight gain
cells taken from the drawn cell's C-only extraction, the nets between cells
given wire loads from the drawn pitch (commit ae5f838, outside CI, extracted
gain cell and generator core), ended FAIL:

- one of 30 samples of ``law_trimmed`` set ``law_trimmed_error`` at
  10.75 dB at 3 sigma (limit 1.0 dB);
- ``trim_step`` read 0.222 dB at 3 sigma (limit 0.2 dB);
- one ``trimmed_drift`` sample was stopped by the machine (exit -9), so
  that row was undecided;
- the ``headroom`` testbench read the loads by their schematic device names,
  which the extraction renumbers;
- the planted fault ``divider_bias`` was not caught.

``bandwidth`` (71.2 MHz at ss_hot) and ``hd3`` (-45.6 dBc at ff_cold) were
met.

Cause
-----

Not yet diagnosed for the trimmed rows, the stopped sample and the missed
fault. The ``headroom`` testbench could not read the extracted loads because
it named the schematic's devices.

Fix
---

The headroom testbench now reads each load through a sense copy at the
load's own gate and drain voltages (commit 2215460). For the rest there is
no fix yet: the extracted cell was taken out of the chain configuration
again (commit 41f3ef4), and the chain rows simulate the cell's schematic.
The item ``gain-cell-layout`` in ``signoff/pending`` stays open.
