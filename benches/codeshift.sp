codeshift: lock low, one code (+15, -15 or -10 by shift) shifted in on IN+ and IN- at 10 MHz; one shift then holds EN low for 1 us
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/codeshift_pwl.sp
.param vdd=1.8
.param shift=1
* trtol=1: the flip-flops' clock is a Schmitt output, which sets no breakpoint, so the default
* step crosses their edges too coarsely. gear: the trapezoidal rule rings on IN- and the clock
* nets and made an entry at ff_hot miss.
.option trtol=1 method=gear
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vsh   SHIFT 0 {shift}
.csparam stop_ = {shift == 1 ? stop1 : shift == 2 ? stop2 : stop3}
ben   EN_S 0 v = v(HI) * (shift == 1 ? v(UEN1) : shift == 2 ? v(UEN2) : v(UEN3))
bclk  INP_S 0 v = v(HI) * (shift == 1 ? v(UCLK1) : shift == 2 ? v(UCLK2) : v(UCLK3))
bdat  INN_S 0 v = v(HI) * (shift == 1 ? v(UDAT1) : shift == 2 ? v(UDAT2) : v(UDAT3))
bfon  FBON 0 v = v(HI) * (shift == 1 ? v(UFBON1) : shift == 2 ? v(UFBON2) : v(UFBON3))
bfonb FBONB 0 v = v(HI) - v(FBON)
bdrv  INN_DRV 0 v = v(HI) * (shift == 1 ? v(UDRV1) : shift == 2 ? v(UDRV2) : v(UDRV3))
xb VDD VB EN_S INP_S 0 0 0 0 0 0 FBON FBONB OA O N INN_S INN_DRV bench_fixture
vo O OA 0
.control
set num_threads=1
* each shift's stop time from the generated file, largest step as the tester bench has it
tran 1n $&stop_ 0 20n
let c4n = v(xb.xdut.c4) / v(hi)
let c3n = v(xb.xdut.c3) / v(hi)
let c2n = v(xb.xdut.c2) / v(hi)
let c1n = v(xb.xdut.c1) / v(hi)
let c0n = v(xb.xdut.c0) / v(hi)
let enn = v(xb.en) / v(hi)
write codeshift.raw v(o) v(xb.inp) v(shift) c4n c3n c2n c1n c0n enn
.endc
.end
