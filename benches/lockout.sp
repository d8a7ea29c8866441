lockout: with lock high, the tester's keys and a code on IN+ and IN- must not change the trim code
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lockout_pwl.sp
.param vdd=1.8
* trtol=1: the controller's flip-flops are clocked by a Schmitt output, which sets no breakpoint;
* at the default trtol=7 the step across their clock edges was too coarse and they missed bits
* (tester bench development, controller and both Schmitts alone at tt).
.option trtol=1
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
ven   EN_S 0 pwl(0 0 1u 0 1.005u {vdd})
bclk  INP_S 0 v = v(HI) * v(UCLK)
bdat  INN_S 0 v = v(HI) * v(UDAT)
* gate opens at 3 us, 2 us after EN (the wake-up limit)
vfbon FBON 0 pwl(0 {vdd} 3u {vdd} 3.005u 0 7.05u 0 7.055u {vdd})
vfbnb FBONB 0 pwl(0 0 3u 0 3.005u {vdd} 7.05u {vdd} 7.055u 0)
vdrv  INN_DRV 0 pwl(0 0 3.05u 0 3.055u {vdd} 7u {vdd} 7.005u 0)
* lock high, code +5 on the pins
xb VDD VB EN_S INP_S 0 0 HI 0 HI HI FBON FBONB OA O N INN_S INN_DRV bench_fixture
vo O OA 0
.control
set num_threads=1
tran 2n 9u
let c4n = v(xb.xdut.c4) / v(hi)
let c3n = v(xb.xdut.c3) / v(hi)
let c2n = v(xb.xdut.c2) / v(hi)
let c1n = v(xb.xdut.c1) / v(hi)
let c0n = v(xb.xdut.c0) / v(hi)
let ck_ = v(xb.xdut.clk) / v(hi)
write lockout.raw c4n c3n c2n c1n c0n ck_
.endc
.end
