dac_line: the DAC line and both input tails after EN rises, XP and XN held
.param vdd=1.8
.param vin={vdd/2}
.param code=15
vdd   VDD 0 {vdd}
vb    VB 0 {vdd}
ib    VB IBIAS 10u
ven   EN_S 0 dc 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren   EN_S EN 1k
vinp  INP 0 {vin}
vinn  INN 0 {vin}

* code nets as the controller drives them with lock high
vc4   C4 0 {code < 0 ? vdd : 0}
vc3   C3 0 {floor(abs(code) / 8) % 2 * vdd}
vc2   C2 0 {floor(abs(code) / 4) % 2 * vdd}
vc1   C1 0 {floor(abs(code) / 2) % 2 * vdd}
vc0   C0 0 {floor(abs(code)) % 2 * vdd}

xbias VDD 0 IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
xdec  VDD 0 C4 C3 C2 C1 C0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 trim_dec
xin   VDD 0 INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB input_stage
xdac  VDD 0 IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 XP1 XP2 EN_I ENB trim_dac

* the summing stage's cascode sources and mirror inputs, held at their working levels
vxp1  XP1 0 {vdd - 0.17}
vxp2  XP2 0 {vdd - 0.17}
vxn1  XN1 0 0.25
vxn2  XN2 0 0.25

* wire loads of the top
cw_vsw  VSW  0 6f
cw_idac IDAC 0 8f
cw_pb   PB   0 17f
cw_nb   NB   0 17f
cw_eni  EN_I 0 22f
cw_enb  ENB  0 22f

* Gear integration: trapezoidal rings on the currents of the held nodes.
.option method=gear
.control
set num_threads=1
op
let hi_ = v(vdd)
let in_ = v(inp)
let in1_ = v(inp) + 1e-3
set hi_s = "$&hi_"
set in_s = "$&in_"
set in1_s = "$&in1_"
alter ven dc = $hi_s
op
let s0_ = i(vxp1) - i(vxp2) + i(vxn1) - i(vxn2)
set s0_s = "$&s0_"
alter vinp dc = $in1_s
op
let g_ = (i(vxp1) - i(vxp2) + i(vxn1) - i(vxn2) - $s0_s) / 1e-3
set g_s = "$&g_"
let gm_us = abs(g_) * 1e6
echo gm_us = $&gm_us
alter vinp dc = $in_s
alter ven dc = 0
tran 2n 4u
let err = (i(vxp1) - i(vxp2) + i(vxn1) - i(vxn2)) / $g_s
let itail_n = i(vxp1) + i(vxp2)
let itail_p = i(vxn1) + i(vxn2)
write dac_line.raw err itail_n itail_p v(vsw) v(idac)
.endc
.end
