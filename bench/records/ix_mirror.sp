doogain I_x mirror ratio and headroom at the operating point

.include bench/chain.inc

.control

* x = 1
alter vctrl dc = 1.0
op
let diode = @m.xdut.xgen.xmx0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmx1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xgen.xmx2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmx3.msky130_fd_pr__pfet_01v8[id]
let output = @m.xdut.xgen.xmo0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmo1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xgen.xmo2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmo3.msky130_fd_pr__pfet_01v8[id]
let ix_x1_ua = 1e6 * abs(diode)
let ratio_error_x1_pct = 100 * (output / diode - 1)
let diode_vsd_x1_v = v(vdd) - v(xdut.xgen.ix_a)
let output_vsd_x1_v = v(vdd) - v(xdut.xgen.ix_b)
let diode_cascode_vsd_x1_v = v(xdut.xgen.ix_a) - v(xdut.xgen.ix_d)
let output_cascode_vsd_x1_v = v(xdut.xgen.ix_b) - v(xdut.xgen.base_a)
let divider_cascode_vds_x1_v = v(xdut.xgen.ix_d) - v(xdut.xgen.x3)
let divider_vds_x1_v = v(xdut.xgen.x3) - v(xdut.xgen.s2)
echo "ix_x1_ua = $&ix_x1_ua"
echo "ratio_error_x1_pct = $&ratio_error_x1_pct"
echo "diode_vsd_x1_v = $&diode_vsd_x1_v"
echo "output_vsd_x1_v = $&output_vsd_x1_v"
echo "diode_cascode_vsd_x1_v = $&diode_cascode_vsd_x1_v"
echo "output_cascode_vsd_x1_v = $&output_cascode_vsd_x1_v"
echo "divider_cascode_vds_x1_v = $&divider_cascode_vds_x1_v"
echo "divider_vds_x1_v = $&divider_vds_x1_v"

* x = 1/2
alter vctrl dc = 0.5
op
let diode = @m.xdut.xgen.xmx0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmx1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xgen.xmx2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmx3.msky130_fd_pr__pfet_01v8[id]
let output = @m.xdut.xgen.xmo0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmo1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xgen.xmo2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmo3.msky130_fd_pr__pfet_01v8[id]
let ix_half_ua = 1e6 * abs(diode)
let ratio_error_half_pct = 100 * (output / diode - 1)
echo "ix_half_ua = $&ix_half_ua"
echo "ratio_error_half_pct = $&ratio_error_half_pct"

* x = 0
alter vctrl dc = 0
op
let diode = @m.xdut.xgen.xmx0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmx1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xgen.xmx2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xgen.xmx3.msky130_fd_pr__pfet_01v8[id]
let ix_x0_ua = 1e6 * abs(diode)
let diode_vsd_x0_v = v(vdd) - v(xdut.xgen.ix_a)
let output_vsd_x0_v = v(vdd) - v(xdut.xgen.ix_b)
let diode_cascode_vsd_x0_v = v(xdut.xgen.ix_a) - v(xdut.xgen.ix_d)
let output_cascode_vsd_x0_v = v(xdut.xgen.ix_b) - v(xdut.xgen.base_a)
let divider_cascode_vds_x0_v = v(xdut.xgen.ix_d) - v(xdut.xgen.x3)
echo "ix_x0_ua = $&ix_x0_ua"
echo "diode_vsd_x0_v = $&diode_vsd_x0_v"
echo "output_vsd_x0_v = $&output_vsd_x0_v"
echo "diode_cascode_vsd_x0_v = $&diode_cascode_vsd_x0_v"
echo "output_cascode_vsd_x0_v = $&output_cascode_vsd_x0_v"
echo "divider_cascode_vds_x0_v = $&divider_cascode_vds_x0_v"

* control follower at x = 0
let follower_x0_na = 1e9 * @m.xdut.xgen.xfc.msky130_fd_pr__nfet_01v8[id]
let vc_src_x0_mv = 1000 * v(xdut.xgen.vc_src)
echo "follower_x0_na = $&follower_x0_na"
echo "vc_src_x0_mv = $&vc_src_x0_mv"
.endc
.end
