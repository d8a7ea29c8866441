* Test case for sika_meas.offset_terms: the same stage as an extractor gives it (units with
* drain and source either way round, dummies, loads in two segments, a dummy resistor).
.subckt stage VDD VSS INP INN OUTP OUTN
X0 OUTP INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=0 ps=0 w=10 l=2
X2 tail INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 tail INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X4 OUTN INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X5 OUTP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X6 tail INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X7 OUTP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X8 OUTN INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X9 tail VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2
X10 VDD n_a VSS sky130_fd_pr__res_high_po_2p85 l=37
X11 n_a OUTP VSS sky130_fd_pr__res_high_po_2p85 l=37
X12 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=37
X13 OUTN n_b VSS sky130_fd_pr__res_high_po_2p85 l=37
X14 n_b VDD VSS sky130_fd_pr__res_high_po_2p85 l=37
Cw0 n_a VSS 1.2e-15
Cw1 OUTP OUTN 3.4e-16
.ends stage
