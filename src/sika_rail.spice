* sika_rail: rail-to-rail unity-gain buffer with pin-set offset trim (hand-written top)

.subckt sika_rail VDD VSS IBIAS EN INP INN OUT TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 LOCK
* Polarity: INP rising draws more from XP1; more current out of XP1 lowers GP and GN; GP and GN
* falling raise OUT. A positive code sinks from OUTL on XP1, so Vos = V(OUT) - V(INP) rises with it.
xbias VDD VSS IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
xsum  VDD VSS XP1 XP2 XN1 XN2 GP GN PCAS NCAS VFP VFN EN_I ENB summing_stage
xout  VDD VSS GP GN OUT GP GN VFP VFN PB NB EN_I ENB output_stage
xsck  VDD VSS INP CLK SCH_EN schmitt
xsdi  VDD VSS INN DIN SCH_EN schmitt
xctl  VDD VSS CLK DIN RDY LOCK TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 C4 C3 C2 C1 C0 SCH_EN tm_ctrl
xdec  VDD VSS C4 C3 C2 C1 C0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 trim_dec

* Drawn blocks last: an extracted netlist holds dummies and another device order, which would
* shift the mismatch draws of every block after it. The blocks above keep theirs either way.
xin   VDD VSS INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB input_stage
xdac  VDD VSS IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 XP1 XP2 EN_I ENB trim_dac

* wire loads of the planned floor plan, 2 fF + 0.1 fF/um of route (estimate, until the top is drawn)
cw_xp1  XP1  VSS 8f     $ 60 um, input stage to summing stage and DAC
cw_xp2  XP2  VSS 8f     $ 60 um
cw_xn1  XN1  VSS 6f     $ 40 um
cw_xn2  XN2  VSS 6f     $ 40 um
cw_gp   GP   VSS 10f    $ 80 um, summing stage to output stage
cw_gn   GN   VSS 10f    $ 80 um
cw_vfp  VFP  VSS 10f    $ 80 um, output stage stacks to summing floating source
cw_vfn  VFN  VSS 10f    $ 80 um
cw_out  OUT  VSS 12f    $ 100 um, output stage to pad and feedback gate
cw_pb   PB   VSS 17f    $ 150 um, bias to three blocks
cw_nb   NB   VSS 17f    $ 150 um
cw_pcas PCAS VSS 8f     $ 60 um
cw_ncas NCAS VSS 8f     $ 60 um
cw_vsw  VSW  VSS 6f     $ 40 um
cw_idac IDAC VSS 8f     $ 60 um
cw_eni  EN_I VSS 22f    $ 200 um, to every block
cw_enb  ENB  VSS 22f    $ 200 um
cw_rdy  RDY  VSS 12f    $ 100 um, bias to controller
cw_clk  CLK  VSS 7f     $ 50 um
cw_din  DIN  VSS 7f     $ 50 um
cw_sch  SCH_EN VSS 12f  $ 100 um, controller to both Schmitt triggers
cw_c4   C4   VSS 12f    $ 100 um, controller to DAC
cw_c3   C3   VSS 12f    $ 100 um
cw_c2   C2   VSS 12f    $ 100 um
cw_c1   C1   VSS 12f    $ 100 um
cw_c0   C0   VSS 12f    $ 100 um
cw_glb0 GLB0 VSS 5f     $ 30 um, decoder to DAC switches
cw_glb1 GLB1 VSS 5f     $ 30 um
cw_glb2 GLB2 VSS 5f     $ 30 um
cw_glb3 GLB3 VSS 5f     $ 30 um
cw_grb0 GRB0 VSS 5f     $ 30 um
cw_grb1 GRB1 VSS 5f     $ 30 um
cw_grb2 GRB2 VSS 5f     $ 30 um
cw_grb3 GRB3 VSS 5f     $ 30 um
cw_gvb0 GVB0 VSS 5f     $ 30 um
cw_gvb1 GVB1 VSS 5f     $ 30 um
cw_gvb2 GVB2 VSS 5f     $ 30 um
cw_gvb3 GVB3 VSS 5f     $ 30 um
.ends sika_rail
