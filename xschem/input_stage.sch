v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_stage: rail-to-rail input pairs. n-pair (nfet_01v8_lvt) on an NMOS tail carries all 16 uA at and above VDD/2;
as IN falls below VSW the one-transistor switch MSW takes the tail into the PMOS mirror MPM1/MPM2, which feeds the pfet_01v8 pair.
Polarity: INP rising pulls more current from XP1 (n-pair) and less into XN1 (p-pair); both drive GP and GN down, OUT up.
EN low: NB, VSW at VSS stop the tail; MPU1/MPU2 hold CSN, PM at VDD; MPD1 holds CSP at VSS; XP1/XP2 sit at VDD through the loads.
PB is not used in this cut (the port stays in the architecture port list).} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -110 0 0 {name=p4 lab=INN}
C {iopin.sym} 150 -200 0 0 {name=p5 lab=XP1}
C {iopin.sym} 150 -170 0 0 {name=p6 lab=XP2}
C {iopin.sym} 150 -140 0 0 {name=p7 lab=XN1}
C {iopin.sym} 150 -110 0 0 {name=p8 lab=XN2}
C {ipin.sym} 300 -200 0 0 {name=p9 lab=NB}
C {ipin.sym} 300 -170 0 0 {name=p10 lab=PB}
C {ipin.sym} 300 -140 0 0 {name=p11 lab=VSW}
C {ipin.sym} 300 -110 0 0 {name=p12 lab=EN_I}
C {ipin.sym} 450 -200 0 0 {name=p13 lab=ENB}
T {n-pair MN1/MN2: nfet_01v8_lvt W=160 L=2 (320 um2 each; estimated offset term about 0.5 mV); 8 uA a side in weak inversion gives gm_n of about 0.2 mS (estimate),
which sets the trim step (I_lsb/gm_n, about 310 uV). lvt keeps VGS low, so the pair works with IN down to about VSW.
MT: tail, 1.6 x the bias diode (W=10 L=2) gives 16 uA; L=2 for output resistance.} 0 40 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MN1 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=XP1}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=CSN}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 200 0 0 {name=MN2 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l5 lab=XP2}
C {lab_pin.sym} 330 200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 370 230 0 1 {name=l7 lab=CSN}
C {lab_pin.sym} 370 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MT L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=CSN}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=VSS}
N 620 230 620 200 {}
T {MSW: the current switch, the n-pair device size, so it takes the tail once IN falls about 50 mV under VSW (VSW = replica VGS + one VDSAT).
MPM1/MPM2: 1:1.4 PMOS mirror, pfet_01v8_lvt W=7 / W=10 L=1 (low VSG leaves headroom for the p-pair), feeds CSP;
the p-pair gets 1.4 x the tail, since its gm/Id (about 17/V at L=0.25) is below the n-pair's (about 25/V).} 0 320 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 480 0 0 {name=MSW L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l12 lab=PM}
C {lab_pin.sym} 80 480 0 0 {name=l13 lab=VSW}
C {lab_pin.sym} 120 510 0 1 {name=l14 lab=CSN}
C {lab_pin.sym} 120 480 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 480 0 0 {name=MPM1 L=1 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 450 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 330 480 0 0 {name=l17 lab=PM}
C {lab_pin.sym} 370 510 0 1 {name=l18 lab=PM}
N 370 450 370 480 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 480 0 0 {name=MPM2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 480 0 0 {name=l20 lab=PM}
C {lab_pin.sym} 620 510 0 1 {name=l21 lab=CSP}
N 620 450 620 480 {}
T {p-pair MP1/MP2: pfet_01v8 W=240 L=0.25 in weak inversion, bulk tied to CSP (no body effect): VSG stays under 0.95 V at ss_cold,
and its gm at 16 uA matches the n-pair within 20 %, so the loop bandwidth holds across the input range.} 0 600 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MP1 L=0.25 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l22 lab=CSP}
C {lab_pin.sym} 80 760 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 120 790 0 1 {name=l24 lab=XN1}
N 120 730 120 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 760 0 0 {name=MP2 L=0.25 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 730 0 1 {name=l25 lab=CSP}
C {lab_pin.sym} 330 760 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 370 790 0 1 {name=l27 lab=XN2}
N 370 730 370 760 {}
T {Top loads RL1/RL2: res_high_po_2p85 L=74 (26 squares, about 8.5 kohm), about 19 uA each (tail/2 + cascode + DAC full scale).
0.15 V drop: at ff_hot with IN at 0.15 V, GP sits 0.3 V under VDD and the cascodes need the rest, so a larger drop starves them.
W=2.85 is a drawable kit width; 211 um2 each for matching (about 0.15 mV term).} 0 880 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 1040 0 0 {name=RL1 W=2.85 L=74 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1010 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 80 1040 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 100 1070 0 1 {name=l30 lab=XP1}
C {sky130_fd_pr/res_high_po_2p85.sym} 350 1040 0 0 {name=RL2 W=2.85 L=74 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 350 1010 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 330 1040 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 350 1070 0 1 {name=l33 lab=XP2}
T {Power-down: minimum switches, 0.42/0.15; MPU1 holds CSN, MPU2 holds PM at VDD, MPD1 holds CSP at VSS while EN is low.} 0 1160 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l35 lab=EN_I}
C {lab_pin.sym} 120 1330 0 1 {name=l36 lab=CSN}
N 120 1270 120 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 1300 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 330 1300 0 0 {name=l38 lab=EN_I}
C {lab_pin.sym} 370 1330 0 1 {name=l39 lab=PM}
N 370 1270 370 1300 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l40 lab=CSP}
C {lab_pin.sym} 580 1300 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} 620 1330 0 1 {name=l42 lab=VSS}
N 620 1330 620 1300 {}
