dac_units: each bit's current of the trim DAC into XP1, one op a bit
.param vdd=1.8
vdd   VDD 0 {vdd}
vb    VB 0 {vdd}
ib    VB IBIAS 10u
ven   EN 0 {vdd}
vc4   C4 0 0
vc3   C3 0 0
vc2   C2 0 0
vc1   C1 0 0
vc0   C0 0 0
xbias VDD 0 IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
xdec  VDD 0 C4 C3 C2 C1 C0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 trim_dec
xdac  VDD 0 IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 XP1 XP2 EN_I ENB trim_dac
vxp1  XP1 0 {vdd - 0.17}
vxp2  XP2 0 {vdd - 0.17}
.control
set num_threads=1
op
let hi_ = v(vdd)
set hi_s = "$&hi_"
let i0_ = i(vxp1)
set i0_s = "$&i0_"
alter vc0 dc = $hi_s
op
let b_ = (i(vxp1) - $i0_s) * 1e9
echo bit0_na = $&b_
alter vc0 dc = 0
alter vc1 dc = $hi_s
op
let b_ = (i(vxp1) - $i0_s) * 1e9
echo bit1_na = $&b_
alter vc1 dc = 0
alter vc2 dc = $hi_s
op
let b_ = (i(vxp1) - $i0_s) * 1e9
echo bit2_na = $&b_
alter vc2 dc = 0
alter vc3 dc = $hi_s
op
let b_ = (i(vxp1) - $i0_s) * 1e9
echo bit3_na = $&b_
.endc
.end
