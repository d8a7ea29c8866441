schmitt block bench: thresholds, hysteresis, delay, supply current, ENA-low state
* One transient, the cell as the chip uses it: IN (a buffer input pin) driven from a
* PWL source through 1 kohm, 5 ns edges where speed matters; OUT loaded with 10 fF
* (a few sky130_fd_sc_hd gate inputs of the test-mode controller). ENA comes from
* the controller's sch_en, here a PWL source through 1 kohm with 1 ns edges.
*
* Time line (us):
*   0-0.5    IN 0, ENA high
*   0.5-5.5  IN ramps 0 -> VDD (0.36 V/us, slow against the cell's ns delay): vth_rise_v
*   6-11     IN ramps VDD -> 0: vth_fall_v
*   11.5-14.5  IN steps 0 -> VDD/2 and holds: supply current from below (13.5-14.5)
*   14.5-15  IN at VDD; 15-18 steps VDD -> VDD/2 and holds: from above (17-18)
*   18.5     IN 0 -> VDD in 5 ns; 19 IN VDD -> 0 in 5 ns: delay_ns, cin_ff
*   19.5     ENA falls; IN held at 0 (20-21), VDD/2 (21.5-22.5), VDD (23-24)
* The time step is held to 0.25 ns so that the 5 ns edges and the cell's ns delay are
* resolved (a 2 ns step read the falling delay 40% short).
*
* Figures:
*   vth_rise_v  IN when OUT crosses VDD/2 on the rising ramp
*   vth_fall_v  IN when OUT crosses VDD/2 on the falling ramp
*   hyst_v      vth_rise_v - vth_fall_v
*   delay_ns    IN crossing VDD/2 to OUT crossing VDD/2, worst of the 5 ns rising and falling edges
*   idd_mid_ua  supply current with IN held at VDD/2, larger of the two approaches
*   idd_off_na  supply current with ENA low, largest of IN at 0, VDD/2 and VDD
*   out_off_mv  largest |OUT| with ENA low and IN at VDD
*   cin_ff      charge drawn from the IN source over a full-swing 5 ns edge (edge and
*               the switching that follows, Miller charge included) divided by VDD,
*               larger of the two edges: the load the cell puts on the buffer input

.param vdd=1.8

xs vdd 0 in out ena schmitt
cout out 0 10f

vdd vdd 0 {vdd}
vin inx 0 pwl(0 0 0.5u 0 5.5u {vdd} 6u {vdd} 11u 0 11.5u 0 11.505u {vdd/2} 14.5u {vdd/2} 14.505u {vdd}
+ 15u {vdd} 15.005u {vdd/2} 18u {vdd/2} 18.005u 0 18.5u 0 18.505u {vdd} 19u {vdd} 19.005u 0
+ 21u 0 21.005u {vdd/2} 22.5u {vdd/2} 22.505u {vdd} 24u {vdd})
rin inx in 1k
vena enax 0 pwl(0 {vdd} 19.5u {vdd} 19.501u 0 24u 0)
rena enax ena 1k

.tran 0.1n 24u 0 0.25n

.meas tran vth_rise_v find v(in) when v(out)={vdd/2} rise=1 from=0.5u to=6u
.meas tran vth_fall_v find v(in) when v(out)={vdd/2} fall=1 from=6u to=11.5u
.meas tran hyst_v param='vth_rise_v-vth_fall_v'

.meas tran t_rise trig v(in) val={vdd/2} rise=1 td=18.4u targ v(out) val={vdd/2} rise=1 td=18.4u
.meas tran t_fall trig v(in) val={vdd/2} fall=1 td=18.9u targ v(out) val={vdd/2} fall=1 td=18.9u
.meas tran delay_ns param='max(t_rise,t_fall)*1e9'

.meas tran i_mid_lo avg i(vdd) from=13.5u to=14.5u
.meas tran i_mid_hi avg i(vdd) from=17u to=18u
.meas tran idd_mid_ua param='max(-i_mid_lo,-i_mid_hi)*1e6'

.meas tran q_rise integ par('(v(inx)-v(in))/1k') from=18.49u to=18.7u
.meas tran q_fall integ par('(v(in)-v(inx))/1k') from=18.99u to=19.2u
.meas tran cin_ff param='max(q_rise,q_fall)/vdd*1e15'

.meas tran i_off_0 avg i(vdd) from=20u to=21u
.meas tran i_off_mid avg i(vdd) from=21.5u to=22.5u
.meas tran i_off_1 avg i(vdd) from=23u to=24u
.meas tran idd_off_na param='max(max(-i_off_0,-i_off_mid),-i_off_1)*1e9'
.meas tran out_off_max max v(out) from=23u to=24u
.meas tran out_off_min min v(out) from=23u to=24u
.meas tran out_off_mv param='max(out_off_max,-out_off_min)*1e3'

.end
