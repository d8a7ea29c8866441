* bench_fixture: what every sika-rail bench puts around the buffer (architecture, section Benches).
* - the bench's 10 uA bias into IBIAS, from its own supply VB (so the buffer's supply current
*   excludes it);
* - drivers' source impedance: 1 kohm from each driven pin's source node (*_S) to the pin;
* - the IN- driver: INN_S through a switch of 1 kohm on (INN_DRV high) and 1 Tohm off, so a
*   tester can drive IN- with the gate open and release it;
* - the feedback transmission gate fb_gate from OUT to INN, closed by FBON high / FBONB low;
* - the rated load, 10 kohm to VDD/2 and 20 pF, on OUT.
* OUTA is the buffer's own OUT pin and OUT the node of the gate and the load; a bench joins them
* with a 0 V source, or puts the loop probe between them (loop bench).
.subckt bench_fixture VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S LK_S FBON FBONB OUTA OUT INN INN_S INN_DRV
ib   VB IBIAS 10u
ren  EN_S EN 1k
rin  INP_S INP 1k
rts  TS_S TRIM_S 1k
rm3  M3_S TRIM_M3 1k
rm2  M2_S TRIM_M2 1k
rm1  M1_S TRIM_M1 1k
rm0  M0_S TRIM_M0 1k
rlk  LK_S LOCK 1k
xdut VDD 0 IBIAS EN INP INN OUTA TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 LOCK sika_rail
sinn INN_S INN INN_DRV 0 sw_drv
.model sw_drv sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
xfb  OUT INN FBON FBONB VDD 0 fb_gate
rl   OUT MID 10k
vmid MID 0 {vdd/2}
cl   OUT 0 20p
.ends bench_fixture

* bench_fixture_powerup: the same fixture for a power-up from VDD = VB = 0. The load's VDD/2
* reference follows VDD, and the 10 uA reaches IBIAS through a PMOS mirror on VB whose reference
* sink needs 0.1 V of headroom, so no bias is fed and no load current is forced before the
* supplies are up.
.subckt bench_fixture_powerup VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S LK_S FBON FBONB OUTA OUT INN INN_S INN_DRV
bref IREF 0 i = 10u * min(max(v(IREF), 0) / 0.1, 1)
xmr  IREF IREF VB VB sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 $ long: little VDS error at 10 uA
xmo  IBS IREF VB VB sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 $ 1:1 copy
vib  IBS IBIAS 0
ren  EN_S EN 1k
rin  INP_S INP 1k
rts  TS_S TRIM_S 1k
rm3  M3_S TRIM_M3 1k
rm2  M2_S TRIM_M2 1k
rm1  M1_S TRIM_M1 1k
rm0  M0_S TRIM_M0 1k
rlk  LK_S LOCK 1k
xdut VDD 0 IBIAS EN INP INN OUTA TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 LOCK sika_rail
sinn INN_S INN INN_DRV 0 sw_drv
.model sw_drv sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
xfb  OUT INN FBON FBONB VDD 0 fb_gate
rl   OUT MID 10k
emid MID 0 VDD 0 0.5
cl   OUT 0 20p
.ends bench_fixture_powerup
