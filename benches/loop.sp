loop: phase margin and unity-gain bandwidth (Tian's method), PSRR and input noise of the buffer in unity gain
* The bench fixture (10 uA bias, 1 kohm drivers, fb_gate closed, 10 kohm to VDD/2 and 20 pF),
* lock high, code 0 on the pins, IN+ at vin (a row parameter).
* The loop is broken at OUT on the amplifier side of the feedback gate: the probe (vi, ii)
* sits between the buffer's OUT pin OA and the node O of the gate and the load, so the gate
* and INN are inside the loop. Tian's two runs: vi = 1 (ii = 0) gives A = i(vi), B = v(OA);
* ii = 1 (vi = 0) gives C = i(vi), D = v(OA); the return ratio is T = 1/(1/x - 1) with
* x = 2 (A D - B C) - B - C; PM = 180 + phase(T) where |T| falls through 1.
* Operating point: seeded from a transient from EN low (benches/opseed.sp), op_diff_mv printed.
* PSRR: a third AC run with the loop closed and the chip's supply vdd at AC 1. Input noise:
* .noise at IN+ = VDD/2 only, with the bench's 1 kohm source included.
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/opseed.sp
.param vdd=1.8
.param vin={vdd/2}
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vin   INP_S 0 {vin}
ven   EN_S 0 dc 0 pwl(0 0 1u 0 1.005u {vdd})
xb VDD VB EN_S INP_S 0 0 0 0 0 HI HI 0 OA O N 0 0 bench_fixture
vi O OA dc 0 ac 1
ii 0 OA dc 0 ac 0
* KLU breaks .noise
.option sparse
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
* IN+ at VDD/2, kept as a variable: once the AC runs have made their own plots, an if on this
* plot's vectors reads false without a warning
let mid_ = abs(v(inp_s) - v(vdd) / 2) lt 1e-6
set mid = "$&mid_"
ac dec 40 1k 1g
alter vi ac = 0
alter ii ac = 1
ac dec 40 1k 1g
let x_ = 2 * (ac1.i(vi) * v(oa) - ac1.v(oa) * i(vi)) - ac1.v(oa) - i(vi)
let t_ = 1 / (1 / x_ - 1)
let tm_ = mag(t_)
let tp_ = 180 / pi * cph(t_)
meas ac ugb_hz when tm_ = 1 fall = 1
meas ac tp_deg find tp_ when tm_ = 1 fall = 1
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + tp_deg
let t0_db = db(tm_[0])
echo ugb_mhz = $&ugb_mhz
echo pm_deg = $&pm_deg
echo dc_loop_gain_db = $&t0_db
write loop.raw t_

* PSRR from VDD; VB, HI and the load's VDD/2 reference stay DC
alter ii ac = 0
alter vdd ac = 1
ac dec 1 100k 1meg
let psrr_ = -db(v(oa) / v(vdd))
meas ac psrr_100k_db find psrr_ at = 100k
meas ac psrr_1m_db find psrr_ at = 1meg
alter vdd ac = 0

* input noise at 10 kHz and the summing mirror's share of it, at VDD/2 only (CI time).
* rshunt and a larger gmin let the noise analysis's own operating point converge at ff_hot
* (without the gmin it fell back to a transient one); the op after it must land on the seeding
* transient. The kit's MOSFETs name their noise vectors onoise.<device>, which ngspice reads
* only in quotes.
if $mid
  option rshunt=1e12 gmin=1e-10
  alter vin ac = 1
  noise v(o) vin dec 1 10k 10k 1
  let nz_ = inoise_spectrum * 1e9
  echo noise_10k_nv = $&nz_
  let mm1_ = "onoise.m.xb.xdut.xsum.xmm1.msky130_fd_pr__nfet_01v8"
  let mm2_ = "onoise.m.xb.xdut.xsum.xmm2.msky130_fd_pr__nfet_01v8"
  let sh_ = 100 * (mm1_^2 + mm2_^2) / onoise_spectrum^2
  echo noise_mirror_pct = $&sh_
  op
  let dn_ = abs(v(oa) - tran1.v(oa)[tran1.n_]) * 1000
  echo noise_op_diff_mv = $&dn_
end
.endc
.end
