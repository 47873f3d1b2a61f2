* --------------------------------------------------------------------------
* loop_two_pole.sp   Two-pole loop closed through a gate
* --------------------------------------------------------------------------

* transconductor with a gate capacitance, in the d g s b order of a MOS
.subckt loop_gm d g s b
gm  d s g s 1m
cgs g s 1p
.ends loop_gm

* T = 100 / ((1 + s/p1) (1 + s/p2)), p1 = 1 MHz at out, p2 = 159.15 MHz
* from r2 into the gate capacitance of xg1
.subckt loop_two_pole vss
xg1 out fb vss vss loop_gm
r1  out vss 100k
c1  out vss 1.59155p
e2  buf vss out vss 1
r2  buf fb 1k
.ends loop_two_pole
