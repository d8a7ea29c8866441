* Test case for sika_meas.offset_terms: a stage as a schematic gives it (one device a line).
.subckt stage VDD VSS INP INN OUTP OUTN
XMN1 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMN2 OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=40 nf=4 mult=1 m=1
XMT TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1
XRL1 OUTP VDD VSS sky130_fd_pr__res_high_po_2p85 l=74 mult=1 m=1
XRL2 OUTN VDD VSS sky130_fd_pr__res_high_po w=2.85 l=74 mult=1 m=1
.ends stage
