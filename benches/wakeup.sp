wakeup: EN rising to OUT within 1 mV of its final value, codes -15, 0 and +15
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.param vdd=1.8
.param vin={vdd/2}
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vin   INP_S 0 {vin}
* the operating point is solved with EN low, so each run starts from the EN-low state
ven   EN_S 0 pwl(0 0 0.5u 0 0.505u {vdd})
* codes -15, 0, +15, lock high
x1 VDD VB EN_S INP_S HI HI HI HI HI HI HI 0 O1A O1 N1 0 0 bench_fixture
x2 VDD VB EN_S INP_S 0 0 0 0 0 HI HI 0 O2A O2 N2 0 0 bench_fixture
x3 VDD VB EN_S INP_S 0 HI HI HI HI HI HI 0 O3A O3 N3 0 0 bench_fixture
vo1 O1A O1 0
vo2 O2A O2 0
vo3 O3A O3 0
.control
tran 5n 5.5u
write wakeup.raw v(o1) v(o2) v(o3)
.endc
.end
