v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {schmitt: current-starved CMOS Schmitt trigger on a buffer input pin (IN is IN+ or IN-, which also carries the analog signal).} -60 -420 0 0 0.3 0.3 {}
T {IN rising: MN1 (long L) must sink what the keeper MP3 and MP1 source into A; VIH about 0.6 VDD, set by MN1 against MP3.} -60 -380 0 0 0.2 0.2 {}
T {IN falling: with OUT high the keeper is off, so A rises where MP1 overcomes MN1, a plain ratioed inverter; VIL about 0.4 VDD.} -60 -355 0 0 0.2 0.2 {}
T {A switches, OUT flips and MP3 turns on or off: positive feedback, hysteresis about 0.2 VDD. OUT = IN (non-inverting), full swing from MP2/MN2.} -60 -330 0 0 0.2 0.2 {}
T {Starving: every static path at IN = VDD/2 runs through MN1 (W/L = 0.14); benches/schmitt.sp gives 1.8 uA tt, 1.0 uA ss_cold, 2.7 uA ff_hot; no bias input.} -60 -305 0 0 0.2 0.2 {}
T {ENA low: MNEN cuts the only path to VSS; MPA holds A at VDD, MPF holds F at VDD, MN2 holds OUT at VSS; no node floats, no static current.} -60 -280 0 0 0.2 0.2 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=IN}
C {opin.sym} 200 -140 0 0 {name=p4 lab=OUT}
C {ipin.sym} 0 -110 0 0 {name=p5 lab=ENA}
T {MP1: W=0.42 L=1 -- pull-up of A; L=1 sets the ratio to MN1 for VIL near 0.4 VDD and keeps the input gate small} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MN1: W=0.42 L=3 -- the starving device: W/L 0.14 holds the VDD/2 current to 1.0-2.7 uA over the corners (bench schmitt); sinks the keeper at VIH about 0.6 VDD} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 L=3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=F}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {MNEN: W=0.42 L=0.15 -- enable switch under MN1; minimum size, its drop is small against MN1's long channel} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=F}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ENA}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {MPA: W=0.42 L=0.35 -- ENA low: holds A at VDD (OUT low); minimum W, L=0.35 for low leakage into A when enabled} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPA L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=ENA}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=A}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=VDD}
T {MP3: W=0.42 L=3 -- keeper, on while OUT is low; its current against MN1 sets VIH and the hysteresis (same L as MN1 so both follow the corner)} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=MP3 L=3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 680 150 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 720 180 0 1 {name=l19 lab=A}
C {lab_pin.sym} 720 150 0 1 {name=l20 lab=VDD}
T {MPF: W=0.42 L=0.35 -- ENA low: holds F at VDD, so MN1 sees no drop and F never floats; L=0.35 for low leakage} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MPF L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=ENA}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=F}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=VDD}
T {MP2: W=1 L=0.35 -- output inverter, pull-up; drives 10 fF in under 1 ns; L=0.35 because at L=0.15 it leaks 47 nA off at ff_hot} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=A}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=VDD}
T {MN2: W=0.5 L=0.15 -- output inverter, pull-down; holds OUT low with ENA low; A swings rail to rail, so its trip point is not critical} 1460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1380 150 0 0 {name=l30 lab=A}
C {lab_pin.sym} 1420 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l32 lab=VSS}
T {wire loads (estimate; go when the block is drawn): 2 fF on A, F and OUT} 1380 230 0 0 0.25 0.25 {}
C {capa.sym} 1400 320 0 0 {name=CWOUT m=1 value=2f}
C {lab_pin.sym} 1400 290 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 1400 350 0 1 {name=l34 lab=VSS}
C {capa.sym} 1520 320 0 0 {name=CWA m=1 value=2f}
C {lab_pin.sym} 1520 290 0 1 {name=l35 lab=A}
C {lab_pin.sym} 1520 350 0 1 {name=l36 lab=VSS}
C {capa.sym} 1640 320 0 0 {name=CWF m=1 value=2f}
C {lab_pin.sym} 1640 290 0 1 {name=l37 lab=F}
C {lab_pin.sym} 1640 350 0 1 {name=l38 lab=VSS}
