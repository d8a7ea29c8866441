model_lines: the bias lines of the signal path after EN rises, XP and XN held, OUT loaded
.param vdd=1.8
vdd   VDD 0 {vdd}
vb    VB 0 {vdd}
ib    VB IBIAS 10u
ven   EN_S 0 dc 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren   EN_S EN 1k
xbias VDD 0 IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
xsum  VDD 0 XP1 XP2 XN1 XN2 GP GN PCAS NCAS VFP VFN EN_I ENB summing_stage
xout  VDD 0 GP GN OUT GP GN VFP VFN PB NB EN_I ENB output_stage
vxp1  XP1 0 {vdd - 0.17}
vxp2  XP2 0 {vdd - 0.17}
vxn1  XN1 0 0.25
vxn2  XN2 0 0.25
rl    OUT MID 10k
vmid  MID 0 {vdd / 2}
cl    OUT 0 20p

* wire loads of the top
cw_gp   GP   0 10f
cw_gn   GN   0 10f
cw_vfp  VFP  0 10f
cw_vfn  VFN  0 10f
cw_pb   PB   0 17f
cw_nb   NB   0 17f
cw_pcas PCAS 0 8f
cw_ncas NCAS 0 8f
cw_eni  EN_I 0 22f
cw_enb  ENB  0 22f

.option method=gear
.control
set num_threads=1
tran 2n 4u
write model_lines.raw v(pb) v(nb) v(pcas) v(ncas) v(vfp) v(vfn)
.endc
.end
