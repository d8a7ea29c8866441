offset_terms: input offset sigma by matched group, from VT and resistor sensitivities (schematic only)
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/opseed.sp
.param vdd=1.8
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vin   INP_S 0 {vdd/2}
ven   EN_S 0 dc 0 pwl(0 0 1u 0 1.005u {vdd})
vts   TS_S 0 0
vm3   M3_S 0 0
vm2   M2_S 0 0
vm1   M1_S 0 0
vm0   M0_S 0 0
xb VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S HI HI 0 OA O N 0 0 bench_fixture
vo O OA 0

* kit mismatch coefficients (sigma = coefficient / sqrt(W L), um)
vkn  KN  0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8}
vknl KNL 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
vkpl KPL 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
vkr  KR  0 {sw_mm_sky130_fd_pr__res_high_po}
.control
set num_threads=1
tran 10n 8u
let n_ = length(time) - 1
let e_ = v(oa)[n_]
set s_ = "$&e_"
alterparam ns_out = $s_
let e_ = v(n)[n_]
set s_ = "$&e_"
alterparam ns_inn = $s_
foreach nd gp gn xp1 xp2 xn1 xn2 vfp vfn pb nb pcas ncas vsw idac
  let e_ = v(xb.xdut.$nd)[n_]
  set s_ = "$&e_"
  alterparam ns_$nd = $s_
end
let e_ = v(hi)[n_]
set s_ = "$&e_"
reset
alter ven dc = $s_
op
let d_ = abs(v(oa) - tran1.v(oa)[tran1.n_])
foreach nd pb nb pcas ncas vsw idac
  let d_ = max(d_, abs(v(xb.xdut.$nd) - tran1.v(xb.xdut.$nd)[tran1.n_]))
end
let d_ = d_ * 1000
echo op_diff_mv = $&d_

* systematic offset at code 0
let vos0_ = v(oa) - v(xb.inp)
let vos_sys_uv = 1e6 * vos0_
echo vos_sys_uv = $&vos_sys_uv
let var_ = 0

* npair: +1 mV on each device in turn
let g_ = 0
let d0_ = @m.xb.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d0_
let g_ = op2.g_
let d0_ = @m.xb.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d0_
let g_ = op3.g_
let term_npair_uv = 1e6 * sqrt(g_) * v(knl) / sqrt(160 * 2)
echo term_npair_uv = $&term_npair_uv
let var_ = var_ + term_npair_uv ^ 2

* cascode: +1 mV on each device in turn
let g_ = 0
let d0_ = @m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0_
let g_ = op4.g_
let d0_ = @m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0_
let g_ = op5.g_
let term_cascode_uv = 1e6 * sqrt(g_) * v(kpl) / sqrt(160 * 2)
echo term_cascode_uv = $&term_cascode_uv
let var_ = var_ + term_cascode_uv ^ 2

* mirror: +1 mV on each device in turn
let g_ = 0
let d0_ = @m.xb.xdut.xsum.xmm1.msky130_fd_pr__nfet_01v8[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmm1.msky130_fd_pr__nfet_01v8[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmm1.msky130_fd_pr__nfet_01v8[delvto] = $&d0_
let g_ = op6.g_
let d0_ = @m.xb.xdut.xsum.xmm2.msky130_fd_pr__nfet_01v8[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmm2.msky130_fd_pr__nfet_01v8[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmm2.msky130_fd_pr__nfet_01v8[delvto] = $&d0_
let g_ = op7.g_
let term_mirror_uv = 1e6 * sqrt(g_) * v(kn) / sqrt(20 * 4)
echo term_mirror_uv = $&term_mirror_uv
let var_ = var_ + term_mirror_uv ^ 2

* mcas: +1 mV on each device in turn
let g_ = 0
let d0_ = @m.xb.xdut.xsum.xmmc1.msky130_fd_pr__nfet_01v8[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmmc1.msky130_fd_pr__nfet_01v8[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmmc1.msky130_fd_pr__nfet_01v8[delvto] = $&d0_
let g_ = op8.g_
let d0_ = @m.xb.xdut.xsum.xmmc2.msky130_fd_pr__nfet_01v8[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmmc2.msky130_fd_pr__nfet_01v8[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmmc2.msky130_fd_pr__nfet_01v8[delvto] = $&d0_
let g_ = op9.g_
let term_mcas_uv = 1e6 * sqrt(g_) * v(kn) / sqrt(10 * 1)
echo term_mcas_uv = $&term_mcas_uv
let var_ = var_ + term_mcas_uv ^ 2

* floatp: +1 mV on each device in turn
let g_ = 0
let d0_ = @m.xb.xdut.xsum.xmfp2.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmfp2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmfp2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0_
let g_ = op10.g_
let d0_ = @m.xb.xdut.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0_
let g_ = op11.g_
let term_floatp_uv = 1e6 * sqrt(g_) * v(kpl) / sqrt(4 * 0.5)
echo term_floatp_uv = $&term_floatp_uv
let var_ = var_ + term_floatp_uv ^ 2

* floatn: +1 mV on each device in turn
let g_ = 0
let d0_ = @m.xb.xdut.xsum.xmfn2.msky130_fd_pr__nfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xsum.xmfn2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xsum.xmfn2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d0_
let g_ = op12.g_
let d0_ = @m.xb.xdut.xout.xmfn.msky130_fd_pr__nfet_01v8_lvt[delvto]
let d1_ = d0_ + 1e-3
alter @m.xb.xdut.xout.xmfn.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @m.xb.xdut.xout.xmfn.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d0_
let g_ = op13.g_
let term_floatn_uv = 1e6 * sqrt(g_) * v(knl) / sqrt(2 * 0.5)
echo term_floatn_uv = $&term_floatn_uv
let var_ = var_ + term_floatn_uv ^ 2

* top loads: +0.1% on each resistor body in turn
let g_ = 0
let r0_ = @r.xb.xdut.xin.xrl1.x0.rbody[resistance]
let r1_ = r0_ * 1.001
alter @r.xb.xdut.xin.xrl1.x0.rbody[resistance] = $&r1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @r.xb.xdut.xin.xrl1.x0.rbody[resistance] = $&r0_
let g_ = op14.g_
let r0_ = @r.xb.xdut.xin.xrl2.x0.rbody[resistance]
let r1_ = r0_ * 1.001
alter @r.xb.xdut.xin.xrl2.x0.rbody[resistance] = $&r1_
op
let g_ = op1.g_ + ((v(oa) - v(xb.inp) - op1.vos0_) / 1e-3) ^ 2
setplot op1
alter @r.xb.xdut.xin.xrl2.x0.rbody[resistance] = $&r0_
let g_ = op15.g_
let term_loads_uv = 1e6 * sqrt(g_) * v(kr) / sqrt(2.85 * 74)
echo term_loads_uv = $&term_loads_uv
let var_ = var_ + term_loads_uv ^ 2

let sigma_est_uv = sqrt(var_)
echo sigma_est_uv = $&sigma_est_uv
.endc
.end
