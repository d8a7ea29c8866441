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
doc/CELL_layout.png, and runs Magic's antenna check with the kit's partial-ratio rules on each
block (log in build/layout/CELL.antenna.log). The make target fails on any violation, and also
when Magic fails or its log lacks the check's counts, since signoff's DRC runs no antenna rules.
Its analog configuration (signoff/CELL.toml) checks DRC and LVS and runs one bench on the
extracted netlist at the three corners, and its [[cell]] entry in signoff/sika_rail.toml puts
the extracted netlist into every bench of the buffer.

**input_stage** (77.1 x 83.5 um, 6,433 um2). The n-pair, MSW and their dummies form two rows
across the bottom of the cell, D S A B B A S D over D S B A A B S D, each pair device being
four parallel units of four 10 um fingers, inside a VSS guard ring. The gate tracks of INP and
INN swap places between the rows, so each of them runs beside VSW's track in one row. Above the
n-pair stand three blocks side by side:

- the loads on the left, two series segments of L=37 each, drawn D A B B A D, so RL1 and RL2
  share their centroid. Their VDD ends and outputs sit at the bottom, the series links at the
  top, with RL1's link three times as wide as RL2's because it spans three times as far.
- the p-pair in the middle, centred over the n-pair, in two rows of D A B B A D over D B A A B D
  inside its own n-well, whose ring is CSP (the pair's bulk).
- on the right, a channel of metal-3 verticals (CSP, PM, CSN, VSS, VDD), the PMOS mirror with
  the pull-ups in a VDD well, and above it the tail MT with the CSP pull-down MPD1 in a VSS
  ring. The ports EN_I, NB, ENB and PB sit just beside these rings.

INP/INN and XN1/XN2 come down as mirror images about the cell's centre line. XP1/XP2 come down
from the loads mirrored about the centre of the left MSW units, so both cross the same devices.
Every such pair has verticals of equal length. The dummies have all four terminals on their
ring's net. On the extracted netlist INP and INN couple 14.09 and 14.20 fF to VSW (see the
design notes).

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
