v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_gate: the chip's feedback transmission gate from OUT (A) to IN- (B); the tester opens it while shifting, and every bench includes it.
ON high / ONB low closes it. Low-VT devices on both sides (DR-3): standard-VT pfet_01v8 is nearly off at mid-rail at ss_cold.
Bulks: nfet to VSS, pfet to VDD, so both carry body effect at mid-rail; the resistance peaks where the nfet fades and the pfet
is not yet strong: 0.83 kohm at 0.95 V ss_cold, 0.40 kohm at 1.12 V tt, 0.31 kohm at 1.29 V ff_hot (ron_max_kohm, benches/fb_gate.sp).
Drains (the inner, fewer diffusion strips of the multi-finger devices) face B, the IN- side, to keep its junction load small.} -60 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=B}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=ON}
C {ipin.sym} 0 -110 0 0 {name=p4 lab=ONB}
C {iopin.sym} 200 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -170 0 0 {name=p6 lab=VSS}
T {MN: nfet_01v8_lvt W=10 (2 fingers of 5) L=0.15 -- minimum L for the lowest resistance; carries the lower half of the range
(0.09 kohm at A = 0.15 V, all corners); 5 um fingers} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MP: pfet_01v8_lvt W=20 (4 fingers of 5) L=0.35 -- L=0.35 is the shortest lvt pfet; W twice MN's for the lower hole mobility
and the longer L, so that the peak stays under 1 kohm at ss_cold (0.83 kohm; a sizing sweep with 5 and 10 um gave 1.75 kohm).
Gate, overlap and junctions add 40 fF at B (cin_ff), far under the 0.6 pF of the IN- budget, so W buys resistance cheaply} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP L=0.35 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=ONB}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=B}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}
T {wire loads (estimate; go when the block is drawn): 2 fF on each side for the finger straps} 700 -40 0 0 0.25 0.25 {}
C {capa.sym} 720 60 0 0 {name=CWA m=1 value=2f}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 720 90 0 1 {name=l10 lab=VSS}
C {capa.sym} 840 60 0 0 {name=CWB m=1 value=2f}
C {lab_pin.sym} 840 30 0 1 {name=l11 lab=B}
C {lab_pin.sym} 840 90 0 1 {name=l12 lab=VSS}
