trim_step: offset step between adjacent trim codes, all 31 codes at VDD/2
* The bench fixture (10 uA bias, 1 kohm drivers, fb_gate closed, 10 kohm to VDD/2 and 20 pF),
* lock high, IN+ at VDD/2. The code is swept as a DC source vcode from -15 to +15; the bench's
* pin drivers decode it (S high for a negative code, M3..M0 the bits of its magnitude), so
* each point is the code on the pins. The sweep starts from the operating point the chip reaches
* at code 0: a transient from EN low seeds it (benches/opseed.sp), op_diff_mv is printed.
* Vos(c) = V(OUT) - V(IN+); step_uv = Vos(c+1) - Vos(c), printed for each of the 30 pairs
* (every step is judged, so all in range also means monotonic). Also vos_m15_mv, vos_p15_mv and
* step_mean_uv (the mean step, the datasheet's typical step at tt).
* itl2 is raised so that each DC point converges by Newton's method from the last one.
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/opseed.sp
.param vdd=1.8
.option itl2=500
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vin   INP_S 0 {vdd/2}
ven   EN_S 0 dc 0 pwl(0 0 1u 0 1.005u {vdd})
vcode CD 0 0
bts TS_S 0 v = v(HI) * (v(CD) < -0.5 ? 1 : 0)
bm3 M3_S 0 v = v(HI) * (floor(abs(v(CD)) / 8 + 0.01) - 2 * floor(abs(v(CD)) / 16 + 0.01))
bm2 M2_S 0 v = v(HI) * (floor(abs(v(CD)) / 4 + 0.01) - 2 * floor(abs(v(CD)) / 8 + 0.01))
bm1 M1_S 0 v = v(HI) * (floor(abs(v(CD)) / 2 + 0.01) - 2 * floor(abs(v(CD)) / 4 + 0.01))
bm0 M0_S 0 v = v(HI) * (floor(abs(v(CD)) + 0.01) - 2 * floor(abs(v(CD)) / 2 + 0.01))
xb VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S HI HI 0 OA O N 0 0 bench_fixture
vo O OA 0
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
dc vcode -15 15 1
let vos_ = v(oa) - v(inp_s)
let k_ = 0
while k_ < 30
  let st_ = 1e6 * (vos_[k_ + 1] - vos_[k_])
  echo step_uv = $&st_
  let k_ = k_ + 1
end
let sm_ = 1e6 * (vos_[30] - vos_[0]) / 30
let a_ = 1000 * vos_[0]
let b_ = 1000 * vos_[30]
echo step_mean_uv = $&sm_
echo vos_m15_mv = $&a_
echo vos_p15_mv = $&b_
.endc
.end
