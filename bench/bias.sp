Bias cell operating point: core headroom, gm R_B, currents and start-up margin
* ------------------------------------------------------------------------------
* bias.sp -- operating point of the constant-gm bias
* ------------------------------------------------------------------------------
* The figures are read from the devices of the schematic, so the bench needs
* --schematic once bias_cgm is drawn. A UN and a UP meter at a fixed drain give
* the current of one tail unit and one load unit. An LVT pair finger fed the UN
* meter's current, with its gate and drain at vocm, gives the pair's gm*R_B.
* The operating point is taken only if the UN meter carries at least 1 uA,
* because a core left in its zero state gives figures that mean nothing.

.include ../netlist/bias_cgm.sp

* supplies and pins
Vdd    vdda   0      {vdd}
Vload  vload  0      {vdd}
Vpd    pd     0      0

* cell
xdut   vdda   0      pd     vbn    vbp    bias_cgm

* meters at a fixed drain
Vmn    mn     0      {vdd/2}
Vmp    mp     0      {vdd/2}
Xmn    mn     vbn    0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp    mp     vbp    vload  vload  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair finger at the UN meter's current, drain and gate at vocm
Vcm    cm     0      {0.6*vdd}
Xpf    cm     cm     pfs    0      sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Fpf    pfs    0      Vmn    -1

.nodeset v(xdut.core_gate)=0.65 v(vbp)=0.4 v(vbn)=0.69 v(xdut.copy)=0.72

.control
op

* device values
let m1_vds   = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1_gm    = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_id    = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let m2_vds   = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let m3_vds   = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]
let m3_vdsat = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m4_vds   = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]
let m4_vdsat = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pf_gm    = @m.xpf.msky130_fd_pr__nfet_01v8_lvt[gm]
let u2_vgs   = @m.xdut.xu2.msky130_fd_pr__nfet_01v8[vgs]
let u2_vth   = @m.xdut.xu2.msky130_fd_pr__nfet_01v8[vth]

* figures
let iun_ua = -1e6*i(Vmn)
let iup_ua = 1e6*i(Vmp)
if iun_ua ge 1
  let idd_bias_ua = -1e6*i(Vdd)
  let icore_ua = 1e6*m1_id
  let m1_vds_mv = 1e3*m1_vds
  let m2_vds_mv = 1e3*m2_vds
  let m1_headroom_mv = 1e3*(m1_vds - m1_vdsat)
  let m2_headroom_mv = 1e3*(m2_vds - m2_vdsat)
  let m3_headroom_mv = 1e3*(m3_vds - m3_vdsat)
  let m4_headroom_mv = 1e3*(m4_vds - m4_vdsat)
  let v_rb = v(xdut.core_gate) - v(xdut.m2_gate) + v(xdut.src2)
  let irb_mv = 1e3*v_rb
  let gm_rb = m1_gm*v_rb/m1_id
  let pair_gm_rb = pf_gm*v_rb/m1_id
  let vbp_mv = 1e3*v(vbp)
  let m1_to_un = m1_id/(1e-6*iun_ua)
  let startup_margin_mv = 1e3*(u2_vth - u2_vgs)
  print idd_bias_ua icore_ua iun_ua iup_ua m1_to_un
  print m1_vds_mv m2_vds_mv m1_headroom_mv m2_headroom_mv m3_headroom_mv m4_headroom_mv
  print irb_mv gm_rb pair_gm_rb vbp_mv startup_margin_mv
else
  echo bias core not in its normal state: UN meter at $&iun_ua uA
end
.endc

.end
