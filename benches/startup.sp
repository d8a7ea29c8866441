startup: EN held high while VDD ramps up from 0 V; OUT settling after VDD is up
* VDD, the bench's bias supply VB, EN and LOCK ramp together from 0 to vdd in 10 us (a
* supply that comes up with EN strapped high), code 0 on the pins, the power-up fixture: its
* 10 uA bias flows only once VB is up, and the load's VDD/2 reference follows VDD.
* IN+ sits at 0.2 V, away from VDD/2, so that a buffer that never starts (bias dead, output
* devices off) leaves OUT at VDD/2 through the 10 kohm load and fails, instead of looking
* settled at VDD/2 (the second review of the plan, case 1).
* The post script times OUT from 10 us (VDD up) to its last entry into 1 mV of its final
* value (mean of the last 1 us) as settle_us, and fails the run unless that final value
* lies within 3 mV of IN (0.2 V).
* Figures: out_over_vdd_mv, the highest V(OUT) - V(VDD) of the whole run (both start at 0 V,
* so 0 where OUT never rises above VDD); ibias_end_ua, the bias current at the end; the post
* script's settle_us and out_end_v.
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.param vdd=1.8
vdd   VDD 0 pwl(0 0 10u {vdd})
vbs   VB 0 pwl(0 0 10u {vdd})
vin   INP_S 0 0.2
x1 VDD VB VDD INP_S 0 0 0 0 0 VDD VDD 0 OA O N1 0 0 bench_fixture_powerup
vo OA O 0
.control
set num_threads=1
tran 5n 16u
let over_ = 1000 * vecmax(v(o) - v(vdd))
if over_ < 0
  let over_ = 0
end
echo out_over_vdd_mv = $&over_
let n_ = length(time) - 1
let ib_ = 1e6 * i(v.x1.vib)[n_]
echo ibias_end_ua = $&ib_
write startup.raw v(o) v(vdd)
.endc
.end
