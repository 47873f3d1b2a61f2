* --------------------------------------------------------------------------
* loop_two_paths.sp   Two-pole loop closed through two gates
* --------------------------------------------------------------------------

* transconductor with a gate capacitance, in the d g s b order of a MOS
.subckt loop_gm d g s b
gm  d s g s 1m
cgs g s 1p
.ends loop_gm

* xg1 and xg2 in parallel, so T = 200 / ((1 + s/p1) (1 + s/p2)) with
* p1 = 1 MHz at out and p2 = 79.58 MHz from r2 into both gates. With xg2
* held, T = 100 over the same poles.
.subckt loop_two_paths vss
xg1 out fb vss vss loop_gm
xg2 out fb vss vss loop_gm
r1  out vss 100k
c1  out vss 1.59155p
e2  buf vss out vss 1
r2  buf fb 1k
.ends loop_two_paths
