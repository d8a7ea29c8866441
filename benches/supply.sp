supply: sika_rail supply current, enabled and with EN low
* One transient that starts in the EN-low state (architecture, bench rules), lock high, code 0
* on the pins, the bench fixture (10 uA bias from its own supply, 1 kohm drivers, fb_gate,
* 10 kohm to VDD/2 and 20 pF).
*   0-2 us    EN low, IN+ 0.15 V                       window 1-2 us
*   2-4 us    EN low, IN+ VDD/2                        window 3-4 us
*   4-6 us    EN low, IN+ VDD-0.15 V                   window 5-6 us
*   6-8 us    EN low, IN+ VDD/2, gate open, IN- at 0    window 7-8 us
*   8-10 us   EN low, IN+ VDD/2, gate open, IN- at VDD  window 9-10 us
*   10 us     gate closed, IN- released, EN rises (5 ns edge)
*   18-20 us  enabled supply current window
* Figures: idd_off_ua, the largest EN-low current of the five windows; idd_ua, enabled, IN at VDD/2.
* Both exclude the bench's 10 uA bias (its source is VB).
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.param vdd=1.8
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vin   INP_S 0 pwl(0 0.15 2u 0.15 2.005u {vdd/2} 4u {vdd/2} 4.005u {vdd-0.15} 6u {vdd-0.15} 6.005u {vdd/2})
ven   EN_S 0 pwl(0 0 10u 0 10.005u {vdd})
vlk   LK_S 0 {vdd}
vts   TS_S 0 0
vm3   M3_S 0 0
vm2   M2_S 0 0
vm1   M1_S 0 0
vm0   M0_S 0 0
vfbon FBON 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
vfbnb FBONB 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
vinn  INN_S 0 pwl(0 0 8u 0 8.005u {vdd})
vdrv  INN_DRV 0 pwl(0 0 6.01u 0 6.015u {vdd} 9.99u {vdd} 9.995u 0)
xb    VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S LK_S FBON FBONB OUTA OUT INN INN_S INN_DRV bench_fixture
vo    OUTA OUT 0
.tran 10n 20u
.meas tran off1 avg i(vdd) from=1u to=2u
.meas tran off2 avg i(vdd) from=3u to=4u
.meas tran off3 avg i(vdd) from=5u to=6u
.meas tran off4 avg i(vdd) from=7u to=8u
.meas tran off5 avg i(vdd) from=9u to=10u
.meas tran idd_off_ua param='-min(min(min(off1, off2), min(off3, off4)), off5)*1e6'
.meas tran on avg i(vdd) from=18u to=20u
.meas tran idd_ua param='-on*1e6'
.end
