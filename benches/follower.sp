follower: largest |OUT - IN| for IN from 0.15 V to VDD-0.15 V, code 0, no mismatch
* The bench fixture (10 uA bias, 1 kohm drivers, fb_gate closed, 10 kohm to VDD/2 and 20 pF),
* lock high, code 0 on the pins. DC sweeps of IN+ from VDD/2 down to 0.15 V and from VDD/2 up
* to VDD-0.15 V in 10 mV steps, each starting from the operating point the chip reaches: a
* transient from EN low seeds it (benches/opseed.sp), and op_diff_mv is printed.
* Figures: err_mv, the largest |V(OUT) - V(IN+)| over both sweeps; op_diff_mv.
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
let vh_ = v(hi) / 2
let vt_ = v(hi) - 0.15
set mid_ = "$&vh_"
set top_ = "$&vt_"
dc vin $mid_ 0.15 -0.01
let e1_ = vecmax(abs(v(oa) - v(inp_s)))
dc vin $mid_ $top_ 0.01
let e2_ = vecmax(abs(v(oa) - v(inp_s)))
let err_mv = 1000 * max(dc1.e1_, e2_)
echo err_mv = $&err_mv
.endc
.end
