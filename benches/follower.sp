follower: largest |OUT - IN| for IN from 0.15 V to VDD-0.15 V, code 0, no mismatch
* The bench fixture (10 uA bias, 1 kohm drivers, fb_gate closed, 10 kohm to VDD/2 and 20 pF),
* lock high, code 0 on the pins. DC sweeps of IN+ from VDD/2 down to 0.15 V and from VDD/2 up
* to VDD-0.15 V, each starting from the operating point the chip reaches: a transient from EN
* low seeds it (benches/opseed.sp), and op_diff_mv is printed.
* Each sweep has nsteps equal steps of at most 10 mV. The sources swept are whole-number step
* counters (KL down, KH up), so both ends are met exactly at any supply; a 10 mV sweep from
* VDD/2 stops 5 mV short of them at 1.71 V and 1.89 V.
* itl2 is raised so that each DC point converges by Newton's method from the last one.
* Figures: err_mv, the largest |V(OUT) - V(IN+)| over both sweeps; op_diff_mv.
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/opseed.sp
.param vdd=1.8
.option itl2=500
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
.param nsteps=1
vkl   KL 0 0
vkh   KH 0 0
bin   INP_S 0 v = {vdd/2} + (v(KH) - v(KL)) * {(vdd/2 - 0.15) / nsteps}
ven   EN_S 0 dc 0 pwl(0 0 1u 0 1.005u {vdd})
xb VDD VB EN_S INP_S 0 0 0 0 0 HI HI 0 OA O N 0 0 bench_fixture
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
let e_ = ceil((v(hi)[n_] / 2 - 0.15) / 0.01 - 1e-6)
set steps_ = "$&e_"
alterparam nsteps = $steps_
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
dc vkl 0 $steps_ 1
let e1_ = vecmax(abs(v(oa) - v(inp_s)))
let k_ = length(v(inp_s)) - 1
let a_ = v(inp_s)[0]
let b_ = v(inp_s)[k_]
let d_ = b_ - 0.15
echo sweep down: IN+ from $&a_ V to $&b_ V in $&k_ steps (end error $&d_ V)
dc vkh 0 $steps_ 1
let e2_ = vecmax(abs(v(oa) - v(inp_s)))
let k_ = length(v(inp_s)) - 1
let a_ = v(inp_s)[0]
let b_ = v(inp_s)[k_]
let d_ = b_ - (v(hi)[0] - 0.15)
echo sweep up: IN+ from $&a_ V to $&b_ V in $&k_ steps (end error $&d_ V)
let err_mv = 1000 * max(dc1.e1_, e2_)
echo err_mv = $&err_mv
.endc
.end
