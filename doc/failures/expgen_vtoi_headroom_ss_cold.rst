Generator clipped at ss, -40 C
==============================

At ss, 1.62 V and -40 C the PMOS mirror diodes of both V-to-I converters
(``xmc1`` and ``xmr1``, w=8 l=2 at 5 uA) took about 1.27 V of V_SG. The
follower drains sat at 0.35 V, so the follower sources stopped at 0.348 V
instead of 0.5 V. I_ref fell to 3.5 uA, I_ctrl clipped from ``x = 0.6`` up,
and the span of the generator fell to 31.2 dB in chain terms. At tt the
follower V_DS at ``x = 1`` was 0.094 V.

With the followers mended, a second clip appeared in the same stack. The I_x
mirror diode (``xmx``, w=8 l=2) held ``ix_d`` at 0.37 V at ss_cold, below the
sources of the divider cascodes (``x3`` at 0.37 to 0.45 V), so pair 2 lost
its V_DS from ``x = 0.5`` up. Even at tt the cascodes had only 6 mV left at
``x = 1``.

Fix:

- The input dividers divide by four (6 + 2 units of 25 kohm, still 200 kohm
  to ground), and the V-to-I resistors are 50 kohm (4 units), so I_ref stays
  5 uA and the follower sources top out at 0.25 V.
- The V-to-I input pairs are w=20 l=4, which keeps the offset in proportion
  to the smaller input range.
- ``xmc1``, ``xmc2``, ``xmr1`` and ``xmr2`` are w=24 l=2.
- The I_x mirror (``xmx0`` to ``xmx3``, ``xmo0`` to ``xmo3``) is w=32 l=1.
  L = 0.5 would have cut V_SG further but raised the slope of the law by 7 %
  through the mirror's output conductance.
- The fixed gates of both divider pairs moved from ``vref`` to the tap
  ``rdr1`` at 0.875 ``vref``. This lowers ``x3`` by 0.125 V and leaves the
  pair tails 0.22 V of V_DS at ss_cold.

The law below was measured with a probe of ``bias`` and ``expgen`` whose
current outputs drive ideal 1 V sources (``signoff sim``, schematic,
committed ``bias`` block). The figures are 60 log10(I_B/I_A) in dB.

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  ========
Corner     x=0    1/8    2/8    3/8    4/8    5/8    6/8    7/8    1      Span    V_DS (V)
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  ========
tt         0.08   5.18   10.42  15.67  20.92  26.17  31.40  36.61  41.59  41.51   0.433
ss_cold    -0.27  4.74   9.95   15.23  20.56  25.88  31.15  36.31  40.83  41.11   0.146
ss_hot     0.62   5.49   10.64  15.80  20.96  26.11  31.27  36.44  41.49  40.87   0.343
ff_cold    -0.24  4.82   10.10  15.46  20.86  26.25  31.59  36.81  41.63  41.87   0.512
ff_hot     1.94   6.14   11.07  16.17  21.32  26.49  31.68  36.88  42.03  40.08   0.705
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  ========

V_DS is the follower's at ``x = 1``. Two faults remain. At ``x = 1`` the
divider gate ``g1`` still runs up, because I_ctrl reaches I_ref. That crushes
the I_x cascodes and shortens the last step by about 0.2 dB at tt and 0.7 dB
at ss_cold. At ff_hot the control converter leaves 12 mV on ``vc_src`` at
``x = 0`` (0.25 uA), which lifts the law there by about 2 dB. The previous
netlist showed the same lift (1.26 dB at ``x = 0``, span 39.9 dB at ff_hot).
