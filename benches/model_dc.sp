model_dc: the signal path's offset per code, the n-pair's floor and the compensation capacitor
.param vdd=1.8
.param vin={vdd/2}
.param cc_w=24
.param cc_l=24
.param cc_mf=1
vdd   VDD 0 {vdd}
vb    VB 0 {vdd}
ib    VB IBIAS 10u
ven   EN 0 {vdd}
vinp  INP 0 {vin}
vinn  INN 0 {vin}
vc4   C4 0 0
vc3   C3 0 0
vc2   C2 0 0
vc1   C1 0 0
vc0   C0 0 0

* signal path, enabled, the output stage's inputs held
xbias VDD 0 IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
xdec  VDD 0 C4 C3 C2 C1 C0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 trim_dec
xin   VDD 0 INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB input_stage
xdac  VDD 0 IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 XP1 XP2 EN_I ENB trim_dac
xsum  VDD 0 XP1 XP2 XN1 XN2 GP GN PCAS NCAS VFP VFN EN_I ENB summing_stage
xout  VDD 0 GP GN OUT GP GN VFP VFN PB NB EN_I ENB output_stage
vgp   GP 0 {vdd - 0.55}
vgn   GN 0 0.55
vout  OUT 0 {vin}

* the input stage alone with its switch held off: how low the n-pair follows
vinf  INF 0 {vin}
xinf  VDD 0 INF INF FP1 FP2 FN1 FN2 NB PB 0 EN_I ENB input_stage
vfp1  FP1 0 {vdd - 0.17}
vfp2  FP2 0 {vdd - 0.17}
vfn1  FN1 0 0.25
vfn2  FN2 0 0.25

* one compensation capacitor as drawn in the output stage
xcc   CC 0 sky130_fd_pr__cap_mim_m3_1 W={cc_w} L={cc_l} MF={cc_mf} m=1
rcc   CC 0 1g
icc   0 CC dc 0 ac 1

.control
set num_threads=1
op
let hi_ = v(vdd)
set hi_s = "$&hi_"
let s_ = (i(vgp) + i(vgn)) * 1e9
echo sum_na_0 = $&s_
alter vc3 dc = $hi_s
alter vc2 dc = $hi_s
alter vc1 dc = $hi_s
alter vc0 dc = $hi_s
op
let s_ = (i(vgp) + i(vgn)) * 1e9
echo sum_na_p15 = $&s_
alter vc4 dc = $hi_s
op
let s_ = (i(vgp) + i(vgn)) * 1e9
echo sum_na_m15 = $&s_
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
let in1_ = v(inp) + 1e-3
set in1_s = "$&in1_"
alter vinp dc = $in1_s
op
let s_ = (i(vgp) + i(vgn)) * 1e9
echo sum_na_dv = $&s_
dc vinf 0.1 0.9 0.01
let it_ = i(vfp1) + i(vfp2)
let n_ = length(it_) - 1
let itn_ = (it_ - it_[0]) / (it_[n_] - it_[0])
meas dc floor_v when itn_ = 0.5 cross = last
echo floor_v = $&floor_v
ac lin 1 1meg 1meg
let cc_ = 1 / (2 * pi * 1e6 * mag(v(cc)))
let cc_ff = cc_ * 1e15
echo cc_ff = $&cc_ff
.endc
.end
