PTAT cell started late or never
===============================

The first cut of ``ptat`` started with one narrow NMOS (w=1 l=4) from
``vbp_ptat`` to ``e1``, gated by ``vbn``. On a supply ramp from 0 V to the
supply in 10 us, ``vbp_ptat`` crept from 1.74 V to 1.1 V at tt, and the cell
switched on only at about 57 us. At ss, 1.62 V and -40 C it had not started
after 200 us. The constant-gm reference in ``bias`` started at every corner.

The device gave about 0.5 uA against several pF on ``vbp_ptat`` (the
compensation MIM and about 35 PMOS gates of the PTAT mirrors in
``expgen_core`` and ``expgen``). Its V_GS also shrank as ``e1`` rose, so the
current fell just when the cell began to conduct.

Fix: the start-up now senses the cell. A copy of one PTAT unit (``xss``,
about 2 uA once the cell runs) works against a long copy of the ``vbn`` unit
(``xsk``, about 0.3 uA). While the cell is off, ``su_det`` sits low, a
minimum inverter drives ``su_on`` high, and ``xsu`` (w=2 l=1) pulls
``vbp_ptat`` down with tens of uA. Once the sense current exceeds the sink,
``su_on`` falls to ground and ``xsu`` is off with V_GS = 0.

The startup testbench (supply ramp, every self-biased current within 1 % of
its steady-supply value) showed the fault at tt and ss_cold. After the fix the
currents settle within the following times after the end of the ramp
(``signoff sim`` of the startup bench, schematic, with the committed ``bias``
block).

=========  ===============
Corner     Settling (us)
=========  ===============
tt         0.0015
ss_cold    2.03
ss_hot     0.05
ff_cold    0.0007
ff_hot     0
=========  ===============

The off-state leakage of ``xsu`` was checked against a copy of the generator
without it, in one operating point per corner. ``I_B`` moved by at most
2.1e-6 of its value (ff_hot), well inside the 0.1 % allowed for the current
that sets the gain law.
