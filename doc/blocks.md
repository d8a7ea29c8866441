# sika-rail blocks as built

The buffer follows the architecture's block plan. This page keeps the port table as the
schematics have it now, and says which blocks are drawn. The one change of ports against the
plan is the trim DAC: its code decoder moved into a leaf of its own (trim_dec), so that the
drawn DAC holds only the matched array and its steering switches.

## Leaf blocks

| block | ports, in order | drawn |
|---|---|---|
| bias | VDD VSS IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY | no |
| input_stage | VDD VSS INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB | yes, layout/input_stage.tcl |
| trim_dac | VDD VSS IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 OUTL OUTR EN_I ENB | yes, layout/trim_dac.tcl |
| trim_dec | VDD VSS T_S T_M3 T_M2 T_M1 T_M0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 | no |
| summing_stage | VDD VSS XP1 XP2 XN1 XN2 GP GN PCAS NCAS VFP VFN EN_I ENB | no |
| output_stage | VDD VSS GP GN OUT CCP CCN VFP VFN PB NB EN_I ENB | no |
| schmitt (x2) | VDD VSS IN OUT ENA | no |
| fb_gate (bench part) | A B ON ONB VDD VSS | no |

The decoder drives twelve switch gates, all active low: GLBk sinks bit k from OUTL, GRBk from
OUTR, and GVBk from VDD, so every unit always conducts. For a code c = +M (T_S low) bit k is on
the left when T_Mk is high; for c = -M it is on the right; a bit that is off goes to VDD. With
EN_I low every gate is high. The top wires the controller's code nets C4..C0 to T_S, T_M3..0,
OUTL to XP1 and OUTR to XP2.

## Drawn blocks

Each drawn block is a short Magic Tcl script that places the kit's devices with Magic's own
generators and draws the wires by hand. `make layout` writes build/layout/CELL.gds and
doc/CELL_layout.png. Its analog configuration (signoff/CELL.toml) checks DRC and LVS and runs
one bench on the extracted netlist at the three corners, and its [[cell]] entry in
signoff/sika_rail.toml puts the extracted netlist into every bench of the buffer.

**input_stage** (15,400 um2). The n-pair, MSW and their dummies form two rows in ABBA over
BAAB order, each pair device being four parallel units of four 10 um fingers, inside a VSS
guard ring. The p-pair is the same pattern in its own n-well, whose ring is CSP (the pair's
bulk). The loads are two series segments of L=37 each, interleaved ABAB with a dummy segment at
each end. XP1/XP2, XN1/XN2 and INP/INN run as mirror images of equal length. The dummies have
all four terminals on their ring's net.

![input stage](input_stage_layout.png)

**trim_dac** (5,200 um2). The 16 reference diodes and 15 units sit in an 11 x 3 core inside a
ring of dummies (13 x 5 in all). Every bit's units are placed point-symmetric about the centre,
where bit 0's one unit sits, with bit 1 on either side of it and the references spread over
all columns. Every column gap is 1 um with a substrate tap in it, so the columns stay symmetric
about the centre. IDAC is the array's gate line. Metal-2 buses run only in the columns that use
them and join metal-3 collectors to the switches and pull-ups above the array. The dummies have
gate and drain on VSS. The extracted IDAC line carries 133 fF of wiring against the 5 fF
estimated before, which slows the wake-up at codes of +15 and -15 at tt by about 0.14 us (see
the design notes).

![trim DAC](trim_dac_layout.png)
