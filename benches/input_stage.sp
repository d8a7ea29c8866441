input_stage: transconductance and tail current at 0.15 V, VDD/2 and VDD-0.15 V
* I(XP) is drawn into an XP pin and I(XN) pushed out of an XN pin, so
* gm_us = d(I(XP1) - I(XP2) - I(XN1) + I(XN2)) / d(V(INP) - V(INN)) is positive.

* bias cell from its schematic netlist, whose subcircuit lines xschem writes as comments
.subckt bias VDD VSS IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY
.include $ROOT/build/xschem/bias.spice
.ends bias

.param vdd=1.8
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
ib    VB IBIAS 10u
xbias VDD 0 IBIAS VDD EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
vidac IDAC 0 0.6

* inputs through 1 kohm
vcm   CM 0 {vdd/2}
vd    VD 0 0
einp  INP_S CM VD 0 0.5
einn  INN_S CM VD 0 -0.5
rinp  INP_S INP 1k
rinn  INN_S INN 1k

* first-stage outputs held at their in-circuit levels
vxp1  XP1 0 {vdd-0.15}
vxp2  XP2 0 {vdd-0.15}
vxn1  XN1 0 0.23
vxn2  XN2 0 0.23
vss   VSSI 0 0
xdut  VDD VSSI INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB input_stage

.control
set num_threads=1
op
let half = v(vdd) / 2
let top = v(vdd) - 0.15
set vmid = "$&half"
set vhigh = "$&top"

* IN at 0.15 V: the p-pair
alter vcm dc = 0.15
dc vd -0.5m 0.5m 0.5m
let s = -i(vxp1) + i(vxp2) - i(vxn1) + i(vxn2)
let g = (s[2] - s[0]) / 1m * 1e6
echo gm_us = $&g
echo gm_low_us = $&g
let ixn1 = i(vxn1)
let ixn2 = i(vxn2)
let a = (ixn1[1] + ixn2[1]) * 1e6
echo i_ppair_ua = $&a
let iss = i(vss)
let a = iss[1] * 1e6
set ilow = "$&a"
echo i_tail_low_ua = $&a

* VDD/2: the n-pair
alter vcm dc = $vmid
dc vd -0.5m 0.5m 0.5m
let s = -i(vxp1) + i(vxp2) - i(vxn1) + i(vxn2)
let g = (s[2] - s[0]) / 1m * 1e6
echo gm_us = $&g
echo gm_mid_us = $&g
let iss = i(vss)
let a = iss[1] * 1e6
set imid = "$&a"
echo i_tail_mid_ua = $&a

* VDD-0.15 V: the n-pair
alter vcm dc = $vhigh
dc vd -0.5m 0.5m 0.5m
let s = -i(vxp1) + i(vxp2) - i(vxn1) + i(vxn2)
let g = (s[2] - s[0]) / 1m * 1e6
echo gm_us = $&g
echo gm_high_us = $&g
let iss = i(vss)
let a = iss[1] * 1e6
set ihigh = "$&a"
echo i_tail_high_ua = $&a

let dev = 100 * max(abs($ilow - $imid), abs($ihigh - $imid)) / $imid
echo tail_dev_pct = $&dev
.endc
.end
