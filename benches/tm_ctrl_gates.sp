tm_ctrl gate netlist on transistors: ENTER, code -5, EXIT at 10 MHz, then lock high
* The controller's gate netlist (make logic: build/tm_ctrl/tm_ctrl.spice) with
* the kit's standard cells as transistors (supplied by the caller).
* Case 0, at 1000 ns, lock low, mid-ENTER: code = pins 00100 (+4), idle_ok = 1.
* Case 1, lock low: rst_n (RDY) low until 200 ns, then ENTER = B4E2, code
* S=1 M=0101 (-5), EXIT = 4B1D, clocked at 10 MHz (clk high and low 50 ns, data
* changed on falling edges); at 4000 ns the pins move to 01010 (+10) and at
* 4300 ns code must still read -5: code_seen = -5, code_ok = 1.
* Case 2, lock high from 4400 ns: code = pins (+10) and sch_en low, lock_ok = 1.
* Drivers through 1 kohm (Schmitt and pin buffers), 5 ns edges.

.param vdd=1.8
.include $ROOT/build/tm_ctrl/tm_ctrl.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

Xdut vdd vss clk din rst_n lock pin4 pin3 pin2 pin1 pin0
+ code4 code3 code2 code1 code0 sch_en tm_ctrl

* Outputs: each drives a DAC switch or the Schmitt enables; about 10 fF of gate and wire.
C4 code4 0 10f
C3 code3 0 10f
C2 code2 0 10f
C1 code1 0 10f
C0 code0 0 10f
Cen sch_en 0 10f

* rst_n (RDY) low until 200 ns.
Vrst rst_n_s 0 PWL(0 0 200n 0 205n {vdd})
Rrst rst_n_s rst_n 1k
* lock low until 4400 ns (case 2 from then on).
Vlock lock_s 0 PWL(0 0 4400n 0 4405n {vdd})
Rlock lock_s lock 1k
* clk: first rising edge at 300 ns, 5 ns edges, 50 ns high (mid-edge to mid-edge), 100 ns period.
Vclk clk_s 0 PULSE(0 {vdd} 300n 5n 5n 45n 100n)
Rclk clk_s clk 1k
* din: bit k is sampled on the rising edge at 300 + 100 k ns and set on the falling
* edge before it, at 250 + 100 k ns. Bits 0-15 ENTER 1011010011100010,
* 16-20 code 10101, 21-36 EXIT 0100101100011101; din stays high after bit 36.
Vdin din_s 0 PWL(0 0 250n 0 255n {vdd} 350n {vdd} 355n 0 450n 0 455n {vdd}
+ 650n {vdd} 655n 0 750n 0 755n {vdd} 850n {vdd} 855n 0 1050n 0 1055n {vdd}
+ 1350n {vdd} 1355n 0 1650n 0 1655n {vdd} 1750n {vdd} 1755n 0 1850n 0 1855n
+ {vdd} 1950n {vdd} 1955n 0 2050n 0 2055n {vdd} 2150n {vdd} 2155n 0 2250n 0
+ 2255n {vdd} 2350n {vdd} 2355n 0 2450n 0 2455n {vdd} 2550n {vdd} 2555n 0
+ 2750n 0 2755n {vdd} 2850n {vdd} 2855n 0 2950n 0 2955n {vdd} 3150n {vdd}
+ 3155n 0 3450n 0 3455n {vdd} 3750n {vdd} 3755n 0 3850n 0 3855n {vdd})
Rdin din_s din 1k
* pins: 00100 until 4000 ns, then 01010 (after EXIT, in HOLD, and for case 2).
Vp4 pin4_s 0 0
Vp3 pin3_s 0 PWL(0 0 4000n 0 4005n {vdd})
Vp2 pin2_s 0 PWL(0 {vdd} 4000n {vdd} 4005n 0)
Vp1 pin1_s 0 PWL(0 0 4000n 0 4005n {vdd})
Vp0 pin0_s 0 0
Rp4 pin4_s pin4 1k
Rp3 pin3_s pin3 1k
Rp2 pin2_s pin2 1k
Rp1 pin1_s pin1 1k
Rp0 pin0_s pin0 1k

* Step at most 1 ns (tstep 1 ns sets ngspice's largest step).
.tran 1n 4800n

* A bit reads 1 above VDD/2; "ok" also needs every bit within 0.2 VDD of its rail.
.meas tran v_c4i find v(code4) at=1000n
.meas tran v_c3i find v(code3) at=1000n
.meas tran v_c2i find v(code2) at=1000n
.meas tran v_c1i find v(code1) at=1000n
.meas tran v_c0i find v(code0) at=1000n
.meas tran v_c4a find v(code4) at=4300n
.meas tran v_c3a find v(code3) at=4300n
.meas tran v_c2a find v(code2) at=4300n
.meas tran v_c1a find v(code1) at=4300n
.meas tran v_c0a find v(code0) at=4300n
.meas tran v_ena find v(sch_en) at=4300n
.meas tran v_c4b find v(code4) at=4700n
.meas tran v_c3b find v(code3) at=4700n
.meas tran v_c2b find v(code2) at=4700n
.meas tran v_c1b find v(code1) at=4700n
.meas tran v_c0b find v(code0) at=4700n
.meas tran v_enb find v(sch_en) at=4700n
* Sign-magnitude: code = (1 - 2 S) (8 M3 + 4 M2 + 2 M1 + M0).
.meas tran code_seen param='(1 - 2*(v_c4a > vdd/2)) * (8*(v_c3a > vdd/2) + 4*(v_c2a > vdd/2) + 2*(v_c1a > vdd/2) + (v_c0a > vdd/2))'
.meas tran lock_code_seen param='(1 - 2*(v_c4b > vdd/2)) * (8*(v_c3b > vdd/2) + 4*(v_c2b > vdd/2) + 2*(v_c1b > vdd/2) + (v_c0b > vdd/2))'
.meas tran idle_ok param='(v_c4i < 0.2*vdd) * (v_c3i < 0.2*vdd) * (v_c2i > 0.8*vdd) * (v_c1i < 0.2*vdd) * (v_c0i < 0.2*vdd)'
.meas tran code_ok param='(v_c4a > 0.8*vdd) * (v_c3a < 0.2*vdd) * (v_c2a > 0.8*vdd) * (v_c1a < 0.2*vdd) * (v_c0a > 0.8*vdd) * (v_ena > 0.8*vdd)'
.meas tran lock_ok param='(v_c4b < 0.2*vdd) * (v_c3b > 0.8*vdd) * (v_c2b < 0.2*vdd) * (v_c1b > 0.8*vdd) * (v_c0b < 0.2*vdd) * (v_enb < 0.2*vdd)'

.end
