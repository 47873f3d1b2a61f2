doogain operating point of the fast common-mode amplifier of the gain cells

.include bench/chain.inc

.control

* x = 0
alter vctrl dc = 0
op

* V_DS over V_DSAT, lowest of the replica and one cell a stage
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrep.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3a.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let xm10_margin_x0_v = vecmin(margins)
echo "xm10_margin_x0_v = $&xm10_margin_x0_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrep.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3a.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let xm11_margin_x0_v = vecmin(margins)
echo "xm11_margin_x0_v = $&xm11_margin_x0_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrep.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3a.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let xm12_margin_x0_v = vecmin(margins)
echo "xm12_margin_x0_v = $&xm12_margin_x0_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xrep.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2a.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3a.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xm13_margin_x0_v = vecmin(margins)
echo "xm13_margin_x0_v = $&xm13_margin_x0_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xrep.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2a.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3a.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xm14_margin_x0_v = vecmin(margins)
echo "xm14_margin_x0_v = $&xm14_margin_x0_v"

* stage 1
let s1_xm8_vds_x0 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "s1_xm8_vds_x0 = $&s1_xm8_vds_x0"
let s1_xm8_vdsat_x0 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "s1_xm8_vdsat_x0 = $&s1_xm8_vdsat_x0"
let s1_xm8_vgs_x0 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[vgs]
echo "s1_xm8_vgs_x0 = $&s1_xm8_vgs_x0"
let s1_xm8_id_x0 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
echo "s1_xm8_id_x0 = $&s1_xm8_id_x0"
let s1_xm10_vds_x0 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vds]
echo "s1_xm10_vds_x0 = $&s1_xm10_vds_x0"
let s1_xm10_vdsat_x0 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vdsat]
echo "s1_xm10_vdsat_x0 = $&s1_xm10_vdsat_x0"
let s1_xm10_vgs_x0 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vgs]
echo "s1_xm10_vgs_x0 = $&s1_xm10_vgs_x0"
let s1_xm10_id_x0 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[id]
echo "s1_xm10_id_x0 = $&s1_xm10_id_x0"
let s1_xm11_vds_x0 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vds]
echo "s1_xm11_vds_x0 = $&s1_xm11_vds_x0"
let s1_xm11_vdsat_x0 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vdsat]
echo "s1_xm11_vdsat_x0 = $&s1_xm11_vdsat_x0"
let s1_xm11_vgs_x0 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vgs]
echo "s1_xm11_vgs_x0 = $&s1_xm11_vgs_x0"
let s1_xm11_id_x0 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[id]
echo "s1_xm11_id_x0 = $&s1_xm11_id_x0"
let s1_xm12_vds_x0 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vds]
echo "s1_xm12_vds_x0 = $&s1_xm12_vds_x0"
let s1_xm12_vdsat_x0 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vdsat]
echo "s1_xm12_vdsat_x0 = $&s1_xm12_vdsat_x0"
let s1_xm12_vgs_x0 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vgs]
echo "s1_xm12_vgs_x0 = $&s1_xm12_vgs_x0"
let s1_xm12_id_x0 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[id]
echo "s1_xm12_id_x0 = $&s1_xm12_id_x0"
let s1_xm13_vds_x0 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "s1_xm13_vds_x0 = $&s1_xm13_vds_x0"
let s1_xm13_vdsat_x0 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "s1_xm13_vdsat_x0 = $&s1_xm13_vdsat_x0"
let s1_xm13_vgs_x0 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vgs]
echo "s1_xm13_vgs_x0 = $&s1_xm13_vgs_x0"
let s1_xm13_id_x0 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
echo "s1_xm13_id_x0 = $&s1_xm13_id_x0"
let s1_xm14_vds_x0 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "s1_xm14_vds_x0 = $&s1_xm14_vds_x0"
let s1_xm14_vdsat_x0 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "s1_xm14_vdsat_x0 = $&s1_xm14_vdsat_x0"
let s1_xm14_vgs_x0 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vgs]
echo "s1_xm14_vgs_x0 = $&s1_xm14_vgs_x0"
let s1_xm14_id_x0 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
echo "s1_xm14_id_x0 = $&s1_xm14_id_x0"
let s1_pcm_x0_v = v(xdut.xs1.pcm)
echo "s1_pcm_x0_v = $&s1_pcm_x0_v"
let s1_vcmt_x0_v = v(xdut.xs1.vcmt)
echo "s1_vcmt_x0_v = $&s1_vcmt_x0_v"

* x = 1
alter vctrl dc = 1.0
op

* V_DS over V_DSAT, lowest of the replica and one cell a stage
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrep.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3a.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let xm10_margin_x1_v = vecmin(margins)
echo "xm10_margin_x1_v = $&xm10_margin_x1_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrep.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3a.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let xm11_margin_x1_v = vecmin(margins)
echo "xm11_margin_x1_v = $&xm11_margin_x1_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrep.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3a.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let xm12_margin_x1_v = vecmin(margins)
echo "xm12_margin_x1_v = $&xm12_margin_x1_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xrep.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2a.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3a.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xm13_margin_x1_v = vecmin(margins)
echo "xm13_margin_x1_v = $&xm13_margin_x1_v"
let margins = vector(4)
let margins[0] = abs(@m.xdut.xrep.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xrep.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[1] = abs(@m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[2] = abs(@m.xdut.xs2a.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2a.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xdut.xs3a.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3a.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xm14_margin_x1_v = vecmin(margins)
echo "xm14_margin_x1_v = $&xm14_margin_x1_v"

* stage 1
let s1_xm8_vds_x1 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "s1_xm8_vds_x1 = $&s1_xm8_vds_x1"
let s1_xm8_vdsat_x1 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "s1_xm8_vdsat_x1 = $&s1_xm8_vdsat_x1"
let s1_xm8_vgs_x1 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[vgs]
echo "s1_xm8_vgs_x1 = $&s1_xm8_vgs_x1"
let s1_xm8_id_x1 = @m.xdut.xs1.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
echo "s1_xm8_id_x1 = $&s1_xm8_id_x1"
let s1_xm10_vds_x1 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vds]
echo "s1_xm10_vds_x1 = $&s1_xm10_vds_x1"
let s1_xm10_vdsat_x1 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vdsat]
echo "s1_xm10_vdsat_x1 = $&s1_xm10_vdsat_x1"
let s1_xm10_vgs_x1 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[vgs]
echo "s1_xm10_vgs_x1 = $&s1_xm10_vgs_x1"
let s1_xm10_id_x1 = @m.xdut.xs1.xm10.msky130_fd_pr__nfet_01v8[id]
echo "s1_xm10_id_x1 = $&s1_xm10_id_x1"
let s1_xm11_vds_x1 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vds]
echo "s1_xm11_vds_x1 = $&s1_xm11_vds_x1"
let s1_xm11_vdsat_x1 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vdsat]
echo "s1_xm11_vdsat_x1 = $&s1_xm11_vdsat_x1"
let s1_xm11_vgs_x1 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[vgs]
echo "s1_xm11_vgs_x1 = $&s1_xm11_vgs_x1"
let s1_xm11_id_x1 = @m.xdut.xs1.xm11.msky130_fd_pr__nfet_01v8[id]
echo "s1_xm11_id_x1 = $&s1_xm11_id_x1"
let s1_xm12_vds_x1 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vds]
echo "s1_xm12_vds_x1 = $&s1_xm12_vds_x1"
let s1_xm12_vdsat_x1 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vdsat]
echo "s1_xm12_vdsat_x1 = $&s1_xm12_vdsat_x1"
let s1_xm12_vgs_x1 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[vgs]
echo "s1_xm12_vgs_x1 = $&s1_xm12_vgs_x1"
let s1_xm12_id_x1 = @m.xdut.xs1.xm12.msky130_fd_pr__nfet_01v8[id]
echo "s1_xm12_id_x1 = $&s1_xm12_id_x1"
let s1_xm13_vds_x1 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "s1_xm13_vds_x1 = $&s1_xm13_vds_x1"
let s1_xm13_vdsat_x1 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "s1_xm13_vdsat_x1 = $&s1_xm13_vdsat_x1"
let s1_xm13_vgs_x1 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[vgs]
echo "s1_xm13_vgs_x1 = $&s1_xm13_vgs_x1"
let s1_xm13_id_x1 = @m.xdut.xs1.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
echo "s1_xm13_id_x1 = $&s1_xm13_id_x1"
let s1_xm14_vds_x1 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "s1_xm14_vds_x1 = $&s1_xm14_vds_x1"
let s1_xm14_vdsat_x1 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "s1_xm14_vdsat_x1 = $&s1_xm14_vdsat_x1"
let s1_xm14_vgs_x1 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[vgs]
echo "s1_xm14_vgs_x1 = $&s1_xm14_vgs_x1"
let s1_xm14_id_x1 = @m.xdut.xs1.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
echo "s1_xm14_id_x1 = $&s1_xm14_id_x1"
let s1_pcm_x1_v = v(xdut.xs1.pcm)
echo "s1_pcm_x1_v = $&s1_pcm_x1_v"
let s1_vcmt_x1_v = v(xdut.xs1.vcmt)
echo "s1_vcmt_x1_v = $&s1_vcmt_x1_v"
.endc
.end
