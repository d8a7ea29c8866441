* opseed: the operating point that the chip reaches, for DC and AC benches (architecture,
* bench rules; design review DR-4). Included by a deck whose buffer is instance xb of the
* bench fixture with its OUT pin node OA and INN node N. The deck's .control first runs a transient from
* EN low (its EN source has dc 0), reads the end state of the nodes below, passes it on with
* alterparam, resets, sets EN's dc value high and solves the operating point, which these
* .nodeset lines seed. op_diff_mv is the largest difference between that operating point and
* the transient's end state on OUT and the bias nodes.
.param ns_out=0 ns_inn=0 ns_gp=0 ns_gn=0 ns_xp1=0 ns_xp2=0 ns_xn1=0 ns_xn2=0 ns_vfp=0 ns_vfn=0
.param ns_pb=0 ns_nb=0 ns_pcas=0 ns_ncas=0 ns_vsw=0 ns_idac=0
.nodeset v(OA)={ns_out} v(N)={ns_inn} v(xb.xdut.GP)={ns_gp} v(xb.xdut.GN)={ns_gn}
.nodeset v(xb.xdut.XP1)={ns_xp1} v(xb.xdut.XP2)={ns_xp2} v(xb.xdut.XN1)={ns_xn1} v(xb.xdut.XN2)={ns_xn2}
.nodeset v(xb.xdut.VFP)={ns_vfp} v(xb.xdut.VFN)={ns_vfn} v(xb.xdut.PB)={ns_pb} v(xb.xdut.NB)={ns_nb}
.nodeset v(xb.xdut.PCAS)={ns_pcas} v(xb.xdut.NCAS)={ns_ncas} v(xb.xdut.VSW)={ns_vsw} v(xb.xdut.IDAC)={ns_idac}
