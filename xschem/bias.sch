v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors the bench's 10 uA, makes PB, NB, PCAS, NCAS, VSW, IDAC, buffers EN, and raises RDY once the bias is up.
EN low: EN_I low, ENB high; NB, NCAS, VSW to VSS; PB, PCAS to VDD; IDAC cut; RDY low. IBIAS keeps its diode.
Currents (tt): PB diode 10 uA, PCAS replica 9 uA, NCAS 5 uA, VSW 2 uA, IDAC 1 uA (+4 uA start-up boost until RDY), RDY 1 uA.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 0 -110 0 0 {name=p4 lab=EN}
C {opin.sym} 150 -200 0 0 {name=p5 lab=EN_I}
C {opin.sym} 150 -170 0 0 {name=p6 lab=ENB}
C {opin.sym} 150 -140 0 0 {name=p7 lab=PB}
C {opin.sym} 150 -110 0 0 {name=p8 lab=NB}
C {opin.sym} 300 -200 0 0 {name=p9 lab=PCAS}
C {opin.sym} 300 -170 0 0 {name=p10 lab=NCAS}
C {opin.sym} 300 -140 0 0 {name=p11 lab=VSW}
C {opin.sym} 300 -110 0 0 {name=p12 lab=IDAC}
C {opin.sym} 450 -200 0 0 {name=p13 lab=RDY}

T {EN buffer: two inverters, PMOS at L=0.5 for their leakage with EN low (W doubled for the drive); EN_I drives about 20 small gates.} 0 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MI1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
N 120 70 120 100 {}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l4 lab=ENB}
C {lab_pin.sym} 80 220 0 0 {name=l5 lab=EN}
N 120 220 120 250 {}
C {lab_pin.sym} 120 250 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MI2P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l7 lab=VDD}
N 320 70 320 100 {}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 320 130 0 1 {name=l9 lab=EN_I}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l10 lab=EN_I}
C {lab_pin.sym} 280 220 0 0 {name=l11 lab=ENB}
N 320 220 320 250 {}
C {lab_pin.sym} 320 250 0 1 {name=l12 lab=VSS}

T {MB0: the bench's 10 uA diode, 1 uA/um at L=2 (kept with EN low). MSN/MSP: pass NB when enabled; MNB0 holds NB at VSS when not.} 500 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MB0 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 580 220 0 0 {name=l14 lab=IBIAS}
N 620 220 620 250 {}
C {lab_pin.sym} 620 250 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l16 lab=NB}
C {lab_pin.sym} 780 100 0 0 {name=l17 lab=EN_I}
C {lab_pin.sym} 820 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l20 lab=IBIAS}
C {lab_pin.sym} 980 100 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 1020 100 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 130 0 1 {name=l23 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l24 lab=NB}
C {lab_pin.sym} 780 220 0 0 {name=l25 lab=ENB}
N 820 220 820 250 {}
C {lab_pin.sym} 820 250 0 1 {name=l26 lab=VSS}

T {PB: MBN1 sinks 10 uA (same size as MB0) from the PMOS diode MBP (L=2, 1 uA/um); MPB0 pulls PB to VDD when disabled.} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MBN1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 80 520 0 0 {name=l28 lab=NB}
N 120 520 120 550 {}
C {lab_pin.sym} 120 550 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MBP L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l30 lab=VDD}
N 120 370 120 400 {}
C {lab_pin.sym} 80 400 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 120 430 0 1 {name=l32 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l33 lab=VDD}
N 320 370 320 400 {}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=EN_I}
C {lab_pin.sym} 320 430 0 1 {name=l35 lab=PB}

T {PCAS: RR carries 9 uA from MCS and has twice the top load's squares (52 against 26), so its drop, and with it XP1/XP2,
tracks the load resistors (0.15 V); MCR is the cascode's replica (same W/L, bulk VDD).} 500 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 420 0 0 {name=RR W=1 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 390 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 580 420 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 600 450 0 1 {name=l38 lab=XR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 420 0 0 {name=MCR L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l39 lab=XR}
C {lab_pin.sym} 780 420 0 0 {name=l40 lab=PCAS}
C {lab_pin.sym} 820 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 450 0 1 {name=l42 lab=PCAS}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MCS L=2 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=PCAS}
C {lab_pin.sym} 780 560 0 0 {name=l44 lab=NB}
N 820 560 820 590 {}
C {lab_pin.sym} 820 590 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MPC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l46 lab=VDD}
N 1020 390 1020 420 {}
C {lab_pin.sym} 980 420 0 0 {name=l47 lab=EN_I}
C {lab_pin.sym} 1020 450 0 1 {name=l48 lab=PCAS}

T {NCAS: MNS sources 5 uA into MND (W/L=1/5), whose VGS puts the summing mirror's drains (XN1/XN2) about 0.3 V above VSS (L=5: the mirror keeps 50 mV at IN+ 0.15 V).} 0 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 720 0 0 {name=MNS L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l49 lab=VDD}
N 120 690 120 720 {}
C {lab_pin.sym} 80 720 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 120 750 0 1 {name=l51 lab=NCAS}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MND L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l52 lab=NCAS}
C {lab_pin.sym} 80 840 0 0 {name=l53 lab=NCAS}
N 120 840 120 870 {}
C {lab_pin.sym} 120 870 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 840 0 0 {name=MNC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=NCAS}
C {lab_pin.sym} 280 840 0 0 {name=l56 lab=ENB}
N 320 840 320 870 {}
C {lab_pin.sym} 320 870 0 1 {name=l57 lab=VSS}

T {VSW: MWR is the n-pair device at the pair's current density (W=40 of 160 at 2 uA against 8 uA), on RW, about 0.15 V at 2 uA:
one tail VDSAT plus the switch's extra VGS at the whole tail current, so the tail stays saturated at IN 0.15 V.} 500 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MWS L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l58 lab=VDD}
N 620 690 620 720 {}
C {lab_pin.sym} 580 720 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 620 750 0 1 {name=l60 lab=VSW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 840 0 0 {name=MWR L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 810 0 1 {name=l61 lab=VSW}
C {lab_pin.sym} 580 840 0 0 {name=l62 lab=VSW}
C {lab_pin.sym} 620 840 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 870 0 1 {name=l64 lab=VW}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 840 0 0 {name=RW W=0.35 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 810 0 1 {name=l65 lab=VW}
C {lab_pin.sym} 780 840 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 800 870 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MWC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l68 lab=VSW}
C {lab_pin.sym} 980 840 0 0 {name=l69 lab=ENB}
N 1020 840 1020 870 {}
C {lab_pin.sym} 1020 870 0 1 {name=l70 lab=VSS}

T {IDAC: MID gives 1 uA (same 5 um finger as MBP, L=10 for the 1:10 ratio; a narrow W=1 device gave 1.56 uA).
Start-up path: MIB/MIS add 4 uA while RDY is low, so the DAC's gate line (about 4 pF) charges within the wake-up budget.
MIB0 holds IB at VSS with EN low: MIS (on, RDY low) can pull IB no lower than its |VT| into the grounded IDAC line.} 0 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MID L=10 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l71 lab=VDD}
N 120 1010 120 1040 {}
C {lab_pin.sym} 80 1040 0 0 {name=l72 lab=PB}
C {lab_pin.sym} 120 1070 0 1 {name=l73 lab=IDAC}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MIB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l74 lab=VDD}
N 320 1010 320 1040 {}
C {lab_pin.sym} 280 1040 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 320 1070 0 1 {name=l76 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 300 1160 0 0 {name=MIS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l77 lab=IB}
C {lab_pin.sym} 280 1160 0 0 {name=l78 lab=RDY}
C {lab_pin.sym} 320 1160 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 320 1190 0 1 {name=l80 lab=IDAC}

T {RDY: MRS charges CR (16 x 16 um MIM, about 0.5 pF) with 1 uA only when the bias is up; about 0.3 us after enable the
long-L inverter MR1 trips, MR2 squares it. MRR empties CR while EN is low, so RDY also waits after a supply ramp.
CR integrates, so RDY does not glitch low while the output slews.} 500 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MRS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l81 lab=VDD}
N 620 1010 620 1040 {}
C {lab_pin.sym} 580 1040 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 620 1070 0 1 {name=l83 lab=RC}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=MRR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l84 lab=RC}
C {lab_pin.sym} 580 1180 0 0 {name=l85 lab=ENB}
N 620 1180 620 1210 {}
C {lab_pin.sym} 620 1210 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1180 0 0 {name=CR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1150 0 1 {name=l87 lab=RC}
C {lab_pin.sym} 800 1210 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1040 0 0 {name=MR1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l89 lab=VDD}
N 1020 1010 1020 1040 {}
C {lab_pin.sym} 980 1040 0 0 {name=l90 lab=RC}
C {lab_pin.sym} 1020 1070 0 1 {name=l91 lab=RCB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1180 0 0 {name=MR1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1150 0 1 {name=l92 lab=RCB}
C {lab_pin.sym} 980 1180 0 0 {name=l93 lab=RC}
N 1020 1180 1020 1210 {}
C {lab_pin.sym} 1020 1210 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MR2P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l95 lab=VDD}
N 1220 1010 1220 1040 {}
C {lab_pin.sym} 1180 1040 0 0 {name=l96 lab=RCB}
C {lab_pin.sym} 1220 1070 0 1 {name=l97 lab=RDY}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1180 0 0 {name=MR2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 1 {name=l98 lab=RDY}
C {lab_pin.sym} 1180 1180 0 0 {name=l99 lab=RCB}
N 1220 1180 1220 1210 {}
C {lab_pin.sym} 1220 1210 0 1 {name=l100 lab=VSS}

T {estimated wire loads (removed when drawn): 2 fF on each internal node} 1400 40 0 0 0.25 0.25 {}
C {capa.sym} 1450 140 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1450 110 0 1 {name=l101 lab=XR}
C {lab_pin.sym} 1450 170 0 1 {name=l102 lab=VSS}
C {capa.sym} 1550 140 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1550 110 0 1 {name=l103 lab=VW}
C {lab_pin.sym} 1550 170 0 1 {name=l104 lab=VSS}
C {capa.sym} 1650 140 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1650 110 0 1 {name=l105 lab=IB}
C {lab_pin.sym} 1650 170 0 1 {name=l106 lab=VSS}
C {capa.sym} 1750 140 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1750 110 0 1 {name=l107 lab=RCB}
C {lab_pin.sym} 1750 170 0 1 {name=l108 lab=VSS}
C {capa.sym} 1850 140 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 1850 110 0 1 {name=l109 lab=RC}
C {lab_pin.sym} 1850 170 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MIB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l111 lab=IB}
C {lab_pin.sym} 80 1400 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 120 1430 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 120 1400 0 1 {name=l114 lab=VSS}
