v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage: class AB. MPO/MNO drive OUT; the floating pair MFP/MFN between GP and GN sets their quiescent current by
two translinear loops: VDD-SP1-VP1-VFP (HPS, DP1, DP2) against VDD-SPO-GP (HPO, MPO) and GP-VFP (MFP); VSS-VN1-VFN (DN1, DN2)
against GN (MNO) and VFN-GN (MFN). Each loop is one device type, lvt, so Iq is a ratio of W/L: two standard-VT VGS do not fit in
1.71 V at ss_cold. The standard-VT headers HPO/HPS run at one current density, so their drops cancel in the loop.
Miller compensation: MIM caps from OUT to CCP (= GP) and CCN (= GN) through zero-nulling res_high_po resistors.
GP or GN falling raises OUT. EN low: GP at VDD, GN at VSS (summing stage), so MPO and MNO are off and OUT is high impedance;
HPO cuts MPO's lvt leakage into OUT; pull-ups hold VFP, VP1, SP1 at VDD, pull-downs hold VFN, VN1, SPO at VSS; MSP (NB) and MSN (PB) are off.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=GP}
C {ipin.sym} 0 -110 0 0 {name=p4 lab=GN}
C {opin.sym} 150 -200 0 0 {name=p5 lab=OUT}
C {iopin.sym} 150 -170 0 0 {name=p6 lab=CCP}
C {iopin.sym} 150 -140 0 0 {name=p7 lab=CCN}
C {opin.sym} 150 -110 0 0 {name=p8 lab=VFP}
C {opin.sym} 300 -200 0 0 {name=p9 lab=VFN}
C {ipin.sym} 300 -170 0 0 {name=p10 lab=PB}
C {ipin.sym} 300 -140 0 0 {name=p11 lab=NB}
C {ipin.sym} 300 -110 0 0 {name=p12 lab=EN_I}
C {ipin.sym} 450 -200 0 0 {name=p13 lab=ENB}
T {MPO: pfet_01v8_lvt W=60 L=0.5 and MNO: nfet_01v8_lvt W=120 L=0.5, Iq 135 / 164 / 184 uA at ss_cold / tt / ff_hot; L=0.5 for gain into 10 kohm.
MPO: its VSG at fs_hot leaves the top load and a saturated cascode room at IN+ 0.15 V; wider starves MC1/MC2 there.
MNO: wide for VDS - VDSAT at OUT 0.15 V, where it sinks the load and MPO's class-AB floor. Output pole gm_out/CL 31 to 35 MHz, 3 x the UGB.} 0 40 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MPO L=0.5 W=60 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=SPO}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 120 200 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 200 0 0 {name=MNO L=0.5 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l4 lab=OUT}
C {lab_pin.sym} 330 200 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 370 230 0 1 {name=l6 lab=VSS}
N 370 230 370 200 {}
T {Floating pair MFP (pfet_01v8_lvt W=24 L=1, bulk on its source GP) and MFN (nfet_01v8_lvt W=2 L=0.5). MFP at L=1: with EN low it sits
at VSG = 0 between GP and GN, and leaks about a fifth of an L=0.5 device; W=24 keeps its VSG, and the stack's, small enough for MSP at ss_cold.} 0 320 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 480 0 0 {name=MFP L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l7 lab=GP}
C {lab_pin.sym} 80 480 0 0 {name=l8 lab=VFP}
C {lab_pin.sym} 120 510 0 1 {name=l9 lab=GN}
N 120 450 120 480 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 480 0 0 {name=MFN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 450 0 1 {name=l10 lab=GP}
C {lab_pin.sym} 330 480 0 0 {name=l11 lab=VFN}
C {lab_pin.sym} 370 510 0 1 {name=l12 lab=GN}
C {lab_pin.sym} 370 480 0 1 {name=l13 lab=VSS}
T {PMOS stack DP1 (pfet_01v8_lvt W=5 L=0.5, 1/12 of MPO) and DP2 (W=24 L=1 as MFP, bulk on VP1) on MSP, nfet W=9 L=2 from NB (about 9 uA,
1.5 x the first cut's, for twice its Iq). NMOS stack DN1 (W=6.6 L=0.5, 1/18 of MNO) / DN2 (W=2 L=0.5) nfet_01v8_lvt diodes on MSN,
pfet W=6 L=2 from PB. Each stack plus one VDSAT stays under 1.71 V at ss_cold (MSP keeps 79 mV of VDS - VDSAT).} 0 600 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 760 0 0 {name=DP1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l14 lab=SP1}
C {lab_pin.sym} 80 760 0 0 {name=l15 lab=VP1}
C {lab_pin.sym} 120 790 0 1 {name=l16 lab=VP1}
C {lab_pin.sym} 120 760 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 760 0 0 {name=DP2 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 730 0 1 {name=l17 lab=VP1}
C {lab_pin.sym} 330 760 0 0 {name=l18 lab=VFP}
C {lab_pin.sym} 370 790 0 1 {name=l19 lab=VFP}
N 370 730 370 760 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MSP L=2 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l20 lab=VFP}
C {lab_pin.sym} 580 760 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 620 790 0 1 {name=l22 lab=VSS}
N 620 790 620 760 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 760 0 0 {name=DN1 L=0.5 W=6.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 730 0 1 {name=l23 lab=VN1}
C {lab_pin.sym} 830 760 0 0 {name=l24 lab=VN1}
C {lab_pin.sym} 870 790 0 1 {name=l25 lab=VSS}
N 870 790 870 760 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 760 0 0 {name=DN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l26 lab=VFN}
C {lab_pin.sym} 1080 760 0 0 {name=l27 lab=VFN}
C {lab_pin.sym} 1120 790 0 1 {name=l28 lab=VN1}
C {lab_pin.sym} 1120 760 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 760 0 0 {name=MSN L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 730 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1330 760 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 1370 790 0 1 {name=l32 lab=VFN}
N 1370 730 1370 760 {}
T {Miller: CMP/CMN cap_mim_m3_1 25 x 25 um (about 1.25 pF each) from OUT to the zero-nulling resistors RZP/RZN
(res_high_po W=2 L=55, about 9 kohm): the left-half-plane zero sits near the output pole; longer, the zero stays uncancelled at IN+ 0.15 V
and ss_cold, where MNO's current raises the output pole, and the crossover runs into the cascode poles. Larger caps cost UGB at VDD-0.15 V.} 0 880 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 100 1040 0 0 {name=RZP W=2 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1010 0 1 {name=l33 lab=CCP}
C {lab_pin.sym} 80 1040 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 100 1070 0 1 {name=l35 lab=CZP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1040 0 0 {name=CMP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 1010 0 1 {name=l36 lab=CZP}
C {lab_pin.sym} 350 1070 0 1 {name=l37 lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=RZN W=2 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1010 0 1 {name=l38 lab=CCN}
C {lab_pin.sym} 580 1040 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 600 1070 0 1 {name=l40 lab=CZN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 1040 0 0 {name=CMN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 1010 0 1 {name=l41 lab=CZN}
C {lab_pin.sym} 850 1070 0 1 {name=l42 lab=OUT}
T {Power-down: minimum switches 0.42/0.15 on VFP, VP1, SP1 (to VDD) and VFN, VN1, SPO (to VSS).
Headers, gates on ENB: HPO pfet_01v8 W=360 L=0.25 in MPO's source (gm(MPO) x R about 0.02 at Iq; L=0.15 leaked 8 uA at ff_hot with EN low),
HPS W=30 L=0.25 in DP1's source at the same current density (1/12).} 0 1160 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l44 lab=EN_I}
C {lab_pin.sym} 120 1330 0 1 {name=l45 lab=VFP}
N 120 1270 120 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 1300 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 330 1300 0 0 {name=l47 lab=EN_I}
C {lab_pin.sym} 370 1330 0 1 {name=l48 lab=VP1}
N 370 1270 370 1300 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l49 lab=VFN}
C {lab_pin.sym} 580 1300 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 620 1330 0 1 {name=l51 lab=VSS}
N 620 1330 620 1300 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 1300 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1270 0 1 {name=l52 lab=VN1}
C {lab_pin.sym} 830 1300 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 870 1330 0 1 {name=l54 lab=VSS}
N 870 1330 870 1300 {}
T {wire loads (estimate; they go when the block is drawn): 2 fF on each internal node} 1100 40 0 0 0.22 0.22 {}
C {capa.sym} 1150 140 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1150 110 0 1 {name=l55 lab=VP1}
C {lab_pin.sym} 1150 170 0 1 {name=l56 lab=VSS}
C {capa.sym} 1250 140 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1250 110 0 1 {name=l57 lab=VN1}
C {lab_pin.sym} 1250 170 0 1 {name=l58 lab=VSS}
C {capa.sym} 1350 140 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1350 110 0 1 {name=l59 lab=CZP}
C {lab_pin.sym} 1350 170 0 1 {name=l60 lab=VSS}
C {capa.sym} 1450 140 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1450 110 0 1 {name=l61 lab=CZN}
C {lab_pin.sym} 1450 170 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1580 0 0 {name=HPO L=0.25 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1550 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 80 1580 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 120 1610 0 1 {name=l112 lab=SPO}
C {lab_pin.sym} 120 1580 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 350 1580 0 0 {name=HPS L=0.25 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1550 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 330 1580 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 370 1610 0 1 {name=l122 lab=SP1}
C {lab_pin.sym} 370 1580 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1580 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1550 0 1 {name=l130 lab=SPO}
C {lab_pin.sym} 580 1580 0 0 {name=l131 lab=ENB}
C {lab_pin.sym} 620 1610 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 620 1580 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 1580 0 0 {name=MPU3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1550 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 830 1580 0 0 {name=l141 lab=EN_I}
C {lab_pin.sym} 870 1610 0 1 {name=l142 lab=SP1}
C {lab_pin.sym} 870 1580 0 1 {name=l143 lab=VDD}
C {capa.sym} 1550 140 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 1550 110 0 1 {name=l63 lab=SPO}
C {lab_pin.sym} 1550 170 0 1 {name=l64 lab=VSS}
C {capa.sym} 1650 140 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1650 110 0 1 {name=l65 lab=SP1}
C {lab_pin.sym} 1650 170 0 1 {name=l66 lab=VSS}
