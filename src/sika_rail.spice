* sika_rail: rail-to-rail unity-gain buffer with pin-set offset trim (top level, hand-written SPICE).
* Blocks, ports and polarities as in the architecture (sections Top and Leaf blocks).
*
* Pins: VDD VSS supply; IBIAS takes the bench's 10 uA (an NMOS diode in bias); EN high enables;
* INP non-inverting input, INN inverting input (the feedback gate ties it to OUT in use); OUT;
* TRIM_S TRIM_M3..0 the trim code on the pins (c = +M for TRIM_S = 0, -M for TRIM_S = 1);
* LOCK high (OTP burnt): the pins set the code, test mode is unreachable, Schmitt triggers off.
*
* Polarity (the leaf schematics say which side their current raises):
*  - input_stage: INP rising draws more from XP1 and gives less into XN1;
*  - summing_stage: more current out of XP1 (or less into XN1) lowers GP and GN;
*  - output_stage: GP and GN falling raise OUT, so OUT follows INP;
*  - trim_dac: OUTL sinks for a positive code; OUTL on XP1 makes a positive code raise OUT,
*    so Vos = V(OUT) - V(INP) rises with the code.
*  - Miller caps: CCP on GP, CCN on GN.
*
* Controller: clk = Schmitt of INP, din = Schmitt of INN, rst_n = RDY from bias,
* code[4:0] = {S, M3..M0} to the DAC, sch_en enables both Schmitt triggers.
* The controller's gate netlist (.subckt tm_ctrl, built from rtl/tm_ctrl.sv by make logic)
* and the leaf cells are supplied by the caller (signoff, or a bench's includes).

.subckt sika_rail VDD VSS IBIAS EN INP INN OUT TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 LOCK
xbias VDD VSS IBIAS EN EN_I ENB PB NB PCAS NCAS VSW IDAC RDY bias
xin   VDD VSS INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB input_stage
xdec  VDD VSS C4 C3 C2 C1 C0 EN_I GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 trim_dec
xdac  VDD VSS IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 XP1 XP2 EN_I ENB trim_dac
xsum  VDD VSS XP1 XP2 XN1 XN2 GP GN PCAS NCAS VFP VFN EN_I ENB summing_stage
xout  VDD VSS GP GN OUT GP GN VFP VFN PB NB EN_I ENB output_stage
xsck  VDD VSS INP CLK SCH_EN schmitt
xsdi  VDD VSS INN DIN SCH_EN schmitt
xctl  VDD VSS CLK DIN RDY LOCK TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 C4 C3 C2 C1 C0 SCH_EN tm_ctrl

* Estimated wire loads of the planned floor plan: 2 fF plus 0.1 fF/um of route (length in the comment).
* They go when the top is drawn.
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
