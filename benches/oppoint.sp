oppoint: class-AB bias and cascode currents at the operating point the chip reaches
.include $ROOT/src/sika_rail.spice
.include $ROOT/build/tm_ctrl/tm_ctrl.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/opseed.sp
.param vdd=1.8
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vhi   HI 0 {vdd}
vin   INP_S 0 {vdd/2}
ven   EN_S 0 dc 0 pwl(0 0 1u 0 1.005u {vdd})
vts   TS_S 0 0
vm3   M3_S 0 0
vm2   M2_S 0 0
vm1   M1_S 0 0
vm0   M0_S 0 0
xb VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S HI HI 0 OA O N 0 0 bench_fixture
vo O OA 0
.control
set num_threads=1
tran 10n 8u
let n_ = length(time) - 1
let e_ = v(oa)[n_]
set s_ = "$&e_"
alterparam ns_out = $s_
let e_ = v(n)[n_]
set s_ = "$&e_"
alterparam ns_inn = $s_
foreach nd gp gn xp1 xp2 xn1 xn2 vfp vfn pb nb pcas ncas vsw idac
  let e_ = v(xb.xdut.$nd)[n_]
  set s_ = "$&e_"
  alterparam ns_$nd = $s_
end
let e_ = v(hi)[n_]
set s_ = "$&e_"
reset
alter ven dc = $s_
op
let d_ = abs(v(oa) - tran1.v(oa)[tran1.n_])
foreach nd pb nb pcas ncas vsw idac
  let d_ = max(d_, abs(v(xb.xdut.$nd) - tran1.v(xb.xdut.$nd)[tran1.n_]))
end
let d_ = d_ * 1000
echo op_diff_mv = $&d_

* class-AB quiescent point (DR-8)
let iq_ua = 1e6 * @m.xb.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
echo iq_ua = $&iq_ua
let vfp_v = v(xb.xdut.vfp)
echo vfp_v = $&vfp_v
let vfn_v = v(xb.xdut.vfn)
echo vfn_v = $&vfn_v
let m_ = 10
let m_ = min(m_, abs(@m.xb.xdut.xout.xdp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xout.xdp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xdp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xout.xdp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xdn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xout.xdn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xdn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xout.xdn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xout.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xdut.xout.xmsp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ = min(m_, abs(@m.xb.xdut.xout.xmsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xdut.xout.xmsn.msky130_fd_pr__pfet_01v8[vdsat]))
let ab_margin_mv = 1000 * m_
echo ab_margin_mv = $&ab_margin_mv
* output pole gm_out / CL into the rated 20 pF, against the loop bench's UGB (budget 2 x)
let gmo_ = @m.xb.xdut.xout.xmpo.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xb.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[gm]
let out_pole_mhz = gmo_ / (2 * pi * 20e-12) / 1e6
echo out_pole_mhz = $&out_pole_mhz
* degeneration of MPO by its header: gm(MPO) x R, R the header's drop over MPO's current (DR-16)
let hr_ = (v(vdd) - v(xb.xdut.xout.spo)) / @m.xb.xdut.xout.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let header_gmr = abs(hr_ * @m.xb.xdut.xout.xmpo.msky130_fd_pr__pfet_01v8_lvt[gm])
echo header_gmr = $&header_gmr

* PMOS cascode currents at codes 0, +15, -15 (DR-1)
let c0_ = min(abs(@m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]))
let cas_ua = 1e6 * c0_
echo cas_ua = $&cas_ua
alter vm3 dc = $s_
alter vm2 dc = $s_
alter vm1 dc = $s_
alter vm0 dc = $s_
op
let cp_ = min(abs(@m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]))
alter vts dc = $s_
op
let cn_ = min(abs(@m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]))
let cas_fs_ratio = min(op2.cp_, cn_) / op1.c0_
echo cas_fs_ratio = $&cas_fs_ratio
* headroom of the PMOS cascodes, the summing mirror and MNO at both input ends, code 0
alter vts dc = 0
alter vm3 dc = 0
alter vm2 dc = 0
alter vm1 dc = 0
alter vm0 dc = 0
let e_ = v(vdd) - 0.15
set top_ = "$&e_"
* each op makes a new plot, so the running minima are carried as variables
set hc_ = 10
set hm_ = 10
set ho_ = 10
foreach vi 0.15 $top_
  alter vin dc = $vi
  op
  let c_ = min($hc_, abs(@m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let c_ = min(c_, abs(@m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_ = min($hm_, @m.xb.xdut.xsum.xmm1.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xdut.xsum.xmm1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_ = min(m_, @m.xb.xdut.xsum.xmm2.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xdut.xsum.xmm2.msky130_fd_pr__nfet_01v8[vdsat])
  let o_ = min($ho_, @m.xb.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xb.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  set hc_ = "$&c_"
  set hm_ = "$&m_"
  set ho_ = "$&o_"
end
let cascode_mv = 1000 * $hc_
let mirror_mv = 1000 * $hm_
let mno_mv = 1000 * $ho_
let headroom_mv = min(cascode_mv, mirror_mv)
echo cascode_mv = $&cascode_mv
echo mirror_mv = $&mirror_mv
echo mno_mv = $&mno_mv
echo headroom_mv = $&headroom_mv
.endc
.end
