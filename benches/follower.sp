follower: largest |OUT - IN| for IN from 0.15 V to VDD-0.15 V, code 0, no mismatch
* From 20 us, after the wake-up tail, IN+ ramps at about 1 mV/us from VDD/2 to 0.15 V, up to
* VDD-0.15 V and back. Every level is passed in both directions, so the loop's ramp lag (about
* 20 uV) can only add to the error. A DC sweep is not used: ngspice leaves Newton for gmin
* stepping at nearly every point of the pairs' handover, and one corner took over 30 minutes.
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/opseed.sp
.param vdd=1.8
* gear: at the ramp's 1 us steps the trapezoidal rule rings by several 100 uV on OUT
.option itl2=500 method=gear
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
.param tdn=750u thold=20u
vin   INP_S 0 pwl(0 {vdd/2} 20u {vdd/2} {20u+tdn} 0.15 {20u+tdn+thold} 0.15
+ {20u+3*tdn+thold} {vdd-0.15} {20u+3*tdn+2*thold} {vdd-0.15} {20u+4*tdn+2*thold} {vdd/2})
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
alter ven dc = 0
tran 100n 3060u 20u 1u
let lo_ = vecmin(v(inp_s)) - 0.15
let hi_ = vecmax(v(inp_s)) - (v(hi)[0] - 0.15)
echo ramp ends: $&lo_ V from 0.15 V, $&hi_ V from VDD-0.15 V
if abs(lo_) > 1e-9 or abs(hi_) > 1e-9
  echo error: the ramp missed an end of the input range
  quit 1
end
let err_mv = 1000 * vecmax(abs(v(oa) - v(inp_s)))
echo err_mv = $&err_mv
write follower.raw v(oa) v(inp_s)
.endc
.end
