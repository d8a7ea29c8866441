wakeup: EN rising to OUT within 1 mV of its final value, codes -15, 0 and +15
* Three buffers in one transient, each with its own bench fixture (10 uA bias, 1 kohm drivers,
* fb_gate closed, 10 kohm to VDD/2 and 20 pF), lock high and the code on the pins:
*   x1 code -15 (S=1, M=1111), x2 code 0, x3 code +15 (S=0, M=1111).
* They start in the EN-low state (the transient's operating point has EN low); EN rises at
* 0.5 us with a 5 ns edge and the run goes to 5.5 us. IN+ at vin (a row parameter: VDD/2 or 0.2 V).
* The post script (python3 -m sika_meas.cli settle) times each OUT from 0.5 us to its last entry
* into 1 mV of its final value (the mean of the last 1 us) and prints wake_us three times.
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.param vdd=1.8
.param vin={vdd/2}
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vin   INP_S 0 {vin}
ven   EN_S 0 pwl(0 0 0.5u 0 0.505u {vdd})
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
