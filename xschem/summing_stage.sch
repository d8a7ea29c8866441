v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing_stage: folded cascode. PMOS cascodes MC1/MC2 take the top-load current less the n-pair current from XP1/XP2;
the cascoded NMOS mirror MM1/MM2 (diode side B, through MMC2) sinks it under XN1/XN2, where the p-pair adds its current.
The floating current source MFP2/MFN2 (replica of the output stage floating pair) joins A to B, so the quiescent point of
the diode side matches GP/GN. Output side: GP (MC1 drain) and GN (MMC1 drain) drive the class-AB stage; more current out of XP1
(INP up or positive trim code) lowers GP and GN, so OUT rises.
EN low: PCAS at VDD and NCAS at VSS cut the cascodes; pull-ups hold GP, A at VDD, pull-downs hold GN, B, XN1, XN2 at VSS.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=XP1}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=XP2}
C {iopin.sym} 150 -200 0 0 {name=p5 lab=XN1}
C {iopin.sym} 150 -170 0 0 {name=p6 lab=XN2}
C {opin.sym} 150 -140 0 0 {name=p7 lab=GP}
C {opin.sym} 150 -110 0 0 {name=p8 lab=GN}
C {ipin.sym} 300 -200 0 0 {name=p9 lab=PCAS}
C {ipin.sym} 300 -170 0 0 {name=p10 lab=NCAS}
C {ipin.sym} 300 -140 0 0 {name=p11 lab=VFP}
C {ipin.sym} 300 -110 0 0 {name=p12 lab=VFN}
C {ipin.sym} 450 -200 0 0 {name=p13 lab=EN_I}
C {ipin.sym} 450 -170 0 0 {name=p14 lab=ENB}
T {MC1/MC2: pfet_01v8_lvt W=160 L=2 (320 um2): L=2 doubles gm ro (loop gain +6 dB) and quarters the offset term's variance;
lvt and wide so the VSG stays small and XP1/XP2 sit 0.15 V under VDD with the res loads; bulk at VDD.} 0 40 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MC1 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=XP1}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=PCAS}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 200 0 0 {name=MC2 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l5 lab=XP2}
C {lab_pin.sym} 330 200 0 0 {name=l6 lab=PCAS}
C {lab_pin.sym} 370 230 0 1 {name=l7 lab=A}
C {lab_pin.sym} 370 200 0 1 {name=l8 lab=VDD}
T {MMC1/MMC2: NMOS cascodes W=10 L=1 at NCAS; MM1/MM2: mirror W=20 L=4 (80 um2, long L for matching and output resistance),
gate on the diode side B; its drains XN1/XN2 sit about 0.3 V above VSS (NCAS from bias).} 0 320 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MMC1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l9 lab=GN}
C {lab_pin.sym} 80 480 0 0 {name=l10 lab=NCAS}
C {lab_pin.sym} 120 510 0 1 {name=l11 lab=XN1}
C {lab_pin.sym} 120 480 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 480 0 0 {name=MMC2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 450 0 1 {name=l13 lab=B}
C {lab_pin.sym} 330 480 0 0 {name=l14 lab=NCAS}
C {lab_pin.sym} 370 510 0 1 {name=l15 lab=XN2}
C {lab_pin.sym} 370 480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MM1 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l17 lab=XN1}
C {lab_pin.sym} 580 480 0 0 {name=l18 lab=B}
C {lab_pin.sym} 620 510 0 1 {name=l19 lab=VSS}
N 620 510 620 480 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 480 0 0 {name=MM2 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 450 0 1 {name=l20 lab=XN2}
C {lab_pin.sym} 830 480 0 0 {name=l21 lab=B}
C {lab_pin.sym} 870 510 0 1 {name=l22 lab=VSS}
N 870 510 870 480 {}
T {Floating current source MFP2/MFN2: the same sizes as the output stage floating pair MFP/MFN, on the same VFP/VFN,
so the diode side carries what the output side carries (mirror balance at zero input); L=1 for the leakage with EN low, as MFP.} 0 600 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 760 0 0 {name=MFP2 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l23 lab=A}
C {lab_pin.sym} 80 760 0 0 {name=l24 lab=VFP}
C {lab_pin.sym} 120 790 0 1 {name=l25 lab=B}
N 120 730 120 760 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 760 0 0 {name=MFN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 730 0 1 {name=l26 lab=A}
C {lab_pin.sym} 330 760 0 0 {name=l27 lab=VFN}
C {lab_pin.sym} 370 790 0 1 {name=l28 lab=B}
C {lab_pin.sym} 370 760 0 1 {name=l29 lab=VSS}
T {Power-down: minimum switches 0.42/0.15 on GP, A (to VDD) and GN, B, XN1, XN2 (to VSS).} 0 880 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 80 1040 0 0 {name=l31 lab=EN_I}
C {lab_pin.sym} 120 1070 0 1 {name=l32 lab=GP}
N 120 1010 120 1040 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 1040 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1010 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 330 1040 0 0 {name=l34 lab=EN_I}
C {lab_pin.sym} 370 1070 0 1 {name=l35 lab=A}
N 370 1010 370 1040 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l36 lab=GN}
C {lab_pin.sym} 580 1040 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 620 1070 0 1 {name=l38 lab=VSS}
N 620 1070 620 1040 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 1040 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1010 0 1 {name=l39 lab=B}
C {lab_pin.sym} 830 1040 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 870 1070 0 1 {name=l41 lab=VSS}
N 870 1070 870 1040 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l42 lab=XN1}
C {lab_pin.sym} 1080 1040 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 1120 1070 0 1 {name=l44 lab=VSS}
N 1120 1070 1120 1040 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1040 0 0 {name=MPD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1010 0 1 {name=l45 lab=XN2}
C {lab_pin.sym} 1330 1040 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1370 1070 0 1 {name=l47 lab=VSS}
N 1370 1070 1370 1040 {}
T {wire loads (estimate; they go when the block is drawn): 2 fF on each internal node} 1100 40 0 0 0.22 0.22 {}
C {capa.sym} 1150 140 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1150 110 0 1 {name=l48 lab=A}
C {lab_pin.sym} 1150 170 0 1 {name=l49 lab=VSS}
C {capa.sym} 1250 140 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1250 110 0 1 {name=l50 lab=B}
C {lab_pin.sym} 1250 170 0 1 {name=l51 lab=VSS}
