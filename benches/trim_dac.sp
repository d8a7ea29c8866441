trim_dac block bench: code sweep, EN-low currents, IDAC line settling
* The DAC with its decoder (trim_dec, schematic), as the chip uses them: IDAC fed 1 uA
* (bias's IDAC copy) from an ideal source into the pin; OUTL and OUTR held by voltage sources
* at vout = VDD - 0.3 V (the PMOS cascodes' source voltage XP1/XP2, 1.5 V at 1.8 V); code
* pins driven by ideal sources at VSS or VDD.
*
* Runs (all in the .control block):
*   1. op at each of the 31 codes -15..-1, +0, +1..+15 (EN_I = VDD, ENB = 0), the
*      T_* sources altered in a loop; -0 (T_S = 1, M = 0) once more for zero_diff_na.
*   2. op with EN_I = 0, ENB = VDD at codes +15, -15 and 0 (the DAC has no state,
*      so its EN-low operating point is unique), OUTL and OUTR at VDD; once more at
*      code 0 with them at vout.
*   3. .tran: EN_I rises (ENB falls) at 0.5 us in 1 ns, IDAC at 1 uA throughout
*      (no start-up boost from bias), at codes +15, 0 and -15.
*   4. the same transient at code +15 with bias's start-up boost: 4 uA more into
*      IDAC for 0.3 us after enable (bias's MIB/MIS until RDY).
*
* Figures:
*   i_lsb_na      mean step of I(OUTL) - I(OUTR) over the 30 steps, (d(+15) - d(-15))/30
*   step_min_na   smallest step of I(OUTL) - I(OUTR) between neighbouring codes
*   step_max_na   largest step
*   dnl_max_lsb   largest |step / i_lsb_na - 1|
*   fs_na         I(OUTL) at +15 (current sunk from OUTL)
*   fs_neg_na     I(OUTR) at -15
*   off_side_na   largest current sunk from the side that carries no bit (OUTR at +15, OUTL at -15)
*   zero_diff_na  |d(+0) - d(-0)|
*   idac_v        IDAC line voltage at code 0
*   idac_span_mv  spread of the IDAC line voltage over the 31 codes
*   ivdd_code0_na current drawn from VDD at code 0 (all 15 units through the VDD switches)
*   ien_off_na    EN low, OUTL and OUTR at VDD (XP1/XP2 in the chip with EN low):
*                 |I(VDD)| + |I(OUTL)| + |I(OUTR)|, largest of codes +15, -15, 0
*   ien_off_vout_na  the same at code 0 with OUTL and OUTR left at vout (bench only)
*   idac_off_mv   EN low: IDAC line voltage with the 1 uA still flowing in (largest of the three codes)
*   dk_off_min_v  EN low: lowest of D0..D3 (pulled to VDD)
*   settle_us     time from EN_I crossing VDD/2 until the IDAC line stays within 1% of its
*                 operating-point value, largest of codes +15, 0, -15
*   settle_i_us   the same for I(OUTL) - I(OUTR), within 1% of full scale (0.15 LSB) of its
*                 operating-point value, largest of codes +15, 0, -15
*   settle_i10_us the same within 10% of full scale (1.5 LSB, about 0.5 mV at the input: the
*                 spec's wake-up counts OUT within 1 mV)
*   settle_boost_us, settle_i_boost_us, settle_i10_boost_us  the three settling times of run 4
*   dk_max_v      highest of D0..D3 during the three transients of run 3 (above VDD: a node
*                 kicked at the EN edge or pumped by the units' channel charge while nothing holds it)
* Currents are positive when the DAC sinks them from the pin.

.subckt trim_dec VDD VSS T_S T_M3 T_M2 T_M1 T_M0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3
+ GVB0 GVB1 GVB2 GVB3
.include $ROOT/build/xschem/trim_dec.spice
.ends trim_dec

.param vdd=1.8
.param vout={vdd-0.3}

xdec vdd 0 ts tm3 tm2 tm1 tm0 eni glb0 glb1 glb2 glb3 grb0 grb1 grb2 grb3 gvb0 gvb1 gvb2 gvb3 trim_dec
xd vdd 0 idac glb0 glb1 glb2 glb3 grb0 grb1 grb2 grb3 gvb0 gvb1 gvb2 gvb3 outl outr eni enb trim_dac
* the top's wire load on each switch gate
cglb0 glb0 0 5f
cglb1 glb1 0 5f
cglb2 glb2 0 5f
cglb3 glb3 0 5f
cgrb0 grb0 0 5f
cgrb1 grb1 0 5f
cgrb2 grb2 0 5f
cgrb3 grb3 0 5f
cgvb0 gvb0 0 5f
cgvb1 gvb1 0 5f
cgvb2 gvb2 0 5f
cgvb3 gvb3 0 5f

vdd vdd 0 {vdd}
iidac 0 idac 1u
vol outl 0 {vout}
vor outr 0 {vout}
vts ts 0 0
vm3 tm3 0 0
vm2 tm2 0 0
vm1 tm1 0 0
vm0 tm0 0 0
* Gear integration: trapezoidal rings in the source currents after the EN edge (seen
* at ff_hot, i(vor) off by 1 uA at 10 us while the node voltages agreed with the op)
.option method=gear

* dc value for the operating points, pwl for the transients
veni eni 0 dc {vdd} pwl(0 0 0.5u 0 0.501u {vdd})
venb enb 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
* bias's start-up boost (4 uA more into IDAC until RDY, about 0.3 us after enable),
* on only when bsel = 1 (the last transient)
vbw bw 0 dc 0 pwl(0 0 0.5u 0 0.501u 4 0.8u 4 0.801u 0)
vbsel bsel 0 0
bboost 0 idac i = 1u * v(bw) * v(bsel)

.control
let vh = @vdd[dc]
let vhalf = vh / 2
let ncode = 31
let dl = vector(31)
let dr = vector(31)
let vid = vector(31)
let ivd = vector(31)
let ienv = vector(2)
let dneg0 = vector(2)

* 1. code sweep
let c = 0
while c < ncode
  let code = c - 15
  let mag = abs(code)
  let sv = vh * (code lt 0)
  let b0 = vh * (mag - 2*floor(mag/2))
  let b1 = vh * (floor(mag/2) - 2*floor(mag/4))
  let b2 = vh * (floor(mag/4) - 2*floor(mag/8))
  let b3 = vh * floor(mag/8)
  alter vts dc = $&sv
  alter vm0 dc = $&b0
  alter vm1 dc = $&b1
  alter vm2 dc = $&b2
  alter vm3 dc = $&b3
  op
  let dl[c] = -i(vol)
  let dr[c] = -i(vor)
  let vid[c] = v(idac)
  let ivd[c] = -i(vdd)
  let c = c + 1
end
* -0: sign set, magnitude 0
alter vts dc = $&vh
alter vm0 dc = 0
alter vm1 dc = 0
alter vm2 dc = 0
alter vm3 dc = 0
op
let dneg0[0] = -i(vol) + i(vor)
setplot const

let d = dl - dr
let step = vector(30)
let k = 0
while k < 30
  let step[k] = d[k+1] - d[k]
  let k = k + 1
end
let ilsb = (d[30] - d[0]) / 30
let i_lsb_na = ilsb * 1e9
let step_min_na = vecmin(step) * 1e9
let step_max_na = vecmax(step) * 1e9
let dnl_max_lsb = vecmax(abs(step / ilsb - 1))
let fs_na = dl[30] * 1e9
let fs_neg_na = dr[0] * 1e9
let off_side_na = max(abs(dr[30]), abs(dl[0])) * 1e9
let zero_diff_na = abs(d[15] - dneg0[0]) * 1e9
let idac_v = vid[15]
let idac_span_mv = (vecmax(vid) - vecmin(vid)) * 1e3
let ivdd_code0_na = ivd[15] * 1e9

* 2. EN low; OUTL and OUTR at VDD, as XP1/XP2 sit in the chip with EN low
alter veni dc = 0
alter venb dc = $&vh
alter vol dc = $&vh
alter vor dc = $&vh
let ioff = vector(3)
let voff = vector(3)
let dkmin = vector(3)
let j = 0
while j < 3
  let sv = vh * (j eq 1)
  let mv = vh * (j lt 2)
  alter vts dc = $&sv
  alter vm0 dc = $&mv
  alter vm1 dc = $&mv
  alter vm2 dc = $&mv
  alter vm3 dc = $&mv
  op
  let ioff[j] = abs(i(vdd)) + abs(i(vol)) + abs(i(vor))
  let voff[j] = v(idac)
  let dkmin[j] = min(min(v(xd.d0), v(xd.d1)), min(v(xd.d2), v(xd.d3)))
  let j = j + 1
  setplot const
end
let ien_off_na = vecmax(ioff) * 1e9
* the same with OUTL and OUTR left at vout (bench only: the off switches then see 0.3 V)
let vo = vh - 0.3
alter vol dc = $&vo
alter vor dc = $&vo
op
let ienv[0] = (abs(i(vdd)) + abs(i(vol)) + abs(i(vor))) * 1e9
setplot const
let ien_off_vout_na = ienv[0]
let idac_off_mv = vecmax(voff) * 1e3
let dk_off_min_v = vecmin(dkmin)

* 3. IDAC line settling after EN_I rises, codes +15, 0, -15
let tset = vector(3)
let tseti = vector(3)
let tseti10 = vector(3)
let dkmax = vector(3)
let j = 0
while j < 3
  let cidx = 30 - 15*j
  let sv = vh * (j eq 2)
  let mv = vh * (j ne 1)
  alter vts dc = $&sv
  alter vm0 dc = $&mv
  alter vm1 dc = $&mv
  alter vm2 dc = $&mv
  alter vm3 dc = $&mv
  let vf = vid[cidx]
  tran 2n 15u 0 10n
  let outside = abs(v(idac) - vf) gt 0.01 * vf
  meas tran ten when v(eni)=$&vhalf rise=1
  let tset[j] = vecmax(outside * time) - ten
  let df = d[cidx]
  let ierr = abs(-i(vol) + i(vor) - df) gt 0.01 * abs(d[30])
  let tseti[j] = vecmax(ierr * time) - ten
  let ierr10 = abs(-i(vol) + i(vor) - df) gt 0.1 * abs(d[30])
  let tseti10[j] = vecmax(ierr10 * time) - ten
  let dkmax[j] = max(max(vecmax(v(xd.d0)), vecmax(v(xd.d1))), max(vecmax(v(xd.d2)), vecmax(v(xd.d3))))
  setplot const
  let j = j + 1
end
let settle_us = vecmax(tset) * 1e6

* 4. the same at code +15 with bias's start-up boost
alter vts dc = 0
alter vm0 dc = $&vh
alter vm1 dc = $&vh
alter vm2 dc = $&vh
alter vm3 dc = $&vh
alter vbsel dc = 1
let vf = vid[30]
let df = d[30]
let tb = vector(3)
tran 2n 15u 0 10n
let outside = abs(v(idac) - vf) gt 0.01 * vf
meas tran ten when v(eni)=$&vhalf rise=1
let ierr = abs(-i(vol) + i(vor) - df) gt 0.01 * abs(df)
let tb[0] = vecmax(outside * time) - ten
let tb[1] = vecmax(ierr * time) - ten
let ierr10 = abs(-i(vol) + i(vor) - df) gt 0.1 * abs(df)
let tb[2] = vecmax(ierr10 * time) - ten
setplot const
let settle_boost_us = tb[0] * 1e6
let settle_i_boost_us = tb[1] * 1e6
let settle_i10_boost_us = tb[2] * 1e6
let settle_i_us = vecmax(tseti) * 1e6
let settle_i10_us = vecmax(tseti10) * 1e6
let dk_max_v = vecmax(dkmax)

echo "i_lsb_na = $&i_lsb_na"
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "fs_na = $&fs_na"
echo "fs_neg_na = $&fs_neg_na"
echo "off_side_na = $&off_side_na"
echo "zero_diff_na = $&zero_diff_na"
echo "idac_v = $&idac_v"
echo "idac_span_mv = $&idac_span_mv"
echo "ivdd_code0_na = $&ivdd_code0_na"
echo "ien_off_na = $&ien_off_na"
echo "ien_off_vout_na = $&ien_off_vout_na"
echo "idac_off_mv = $&idac_off_mv"
echo "dk_off_min_v = $&dk_off_min_v"
echo "settle_us = $&settle_us"
echo "settle_i_us = $&settle_i_us"
echo "settle_i10_us = $&settle_i10_us"
echo "dk_max_v = $&dk_max_v"
echo "settle_boost_us = $&settle_boost_us"
echo "settle_i_boost_us = $&settle_i_boost_us"
echo "settle_i10_boost_us = $&settle_i10_boost_us"
.endc

.end
