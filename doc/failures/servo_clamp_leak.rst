Servo upper clamp leaked at the hot corners
===========================================

The first upper clamp on ``vgain`` was a PMOS of w=20 l=0.5 to ground, with
its gate one nfet_01v8 V_GS below ``vcm``. At ff, 85 C and x = 1 the servo
settles at 1.27 V. Swept alone at that corner, the clamp device conducts
0.2 uA at 1.15 V and 20 uA at 1.45 V, so it was well into conduction at the
working point. Its transconductance loaded the output stage, and the loop gain
at 1 kHz fell to 37.6 dB at x = 1 against 60.1 dB at x = 0, which leaves about
1.3 % of static error on V_b.

The clamp level falls by about 1.3 mV/K, because the PMOS V_SG falls faster
with temperature than the follower's V_GS. A level low enough to act at
-40 C is inside the working range at 85 C.

Fix: the clamp gate now sits one lvt V_GS below ``vcm`` and the PMOS is twice
as wide. It takes the whole output source current at 1.57 V to 1.78 V and
draws at most 48 nA at x = 1 (ff_hot). At ss, -40 C and 1.62 V it no longer
acts, and the output source runs out of headroom first, at 1.617 V. The loop
gain at 1 kHz is now 54 dB to 64 dB at every corner and control point
(``signoff sim`` of the servo_loop bench at the five corners, schematic).
