# sika-rail

sika-rail is a rail-to-rail unity-gain buffer IP for SKY130 (sky130A), 1.71 to 1.89 V,
-40 to 85 C, for the signal-monitoring channel of a duty-cycled sensor hub. It has an offset
trim that a production tester sets through the buffer's own input pins: a test-mode
controller listens on IN+ (clock) and IN- (data) for an enter key, a 5-bit sign-magnitude
code and an exit key; once the OTP lock is burnt, the trim pins set the code and test mode
cannot be reached.

```
 IBIAS  EN                                    LOCK  TRIM_S TRIM_M3..0
   |    |                                       |        |
 +-v----v-+  PB NB PCAS NCAS VSW EN_I ENB        |        |
 |  bias  |------------------------+             |        |
 +--------+--RDY--+   IDAC         |             |        |
 INP --+--------->+-------------+  |             |        |
 INN --|--+------>| input_stage |-XP1,XP2--+---------------------------+
       |  |       | n + p pairs |-XN1,XN2--|->[summing_stage]--GP,GN-->[output_stage]--+--> OUT
       |  |       +-------------+          |   folded cascode,          class AB,     |
       |  |           [trim_dac]<-12 gates-[trim_dec]<-code[4:0]-[tm_ctrl]<-pins, LOCK   |
       |  |      sinks from XP1 or XP2                 ^clk   ^din   |sch_en          |
       +--|-->[schmitt]--------------------------------+      |      v                |
          +-->[schmitt]---------------------------------------+  (both Schmitts)      |
 in use and in every bench: OUT --[fb_gate]-- INN; load 10 kohm to VDD/2 and 20 pF ----+
```

## Results

From the CI run named below (`make check`), all on the schematic (no layout is drawn yet),
with the controller's gate netlist on the kit's transistor netlists. Each row at tt; where it
is judged at other corners too, its worst corner as well.

Run: `.ci/run` on a clean clone of commit 343751e, 2026-12-25: `signoff run
signoff/sika_rail.toml` ended SIGNOFF OPEN (28 of 29 spec items passed; the open one is the
model row, not built); the whole .ci/run took 10.7 min wall on 8 cores. Every figure is from the schematic (sch.).

| row | limit | at tt | worst corner | bench |
|---|---|---|---|---|
| trimmed_offset (share of 40 seeds within 250 uV) | >= 0.95 | 1.0 (40 of 40), sch. | tt only | trim |
| trimmed_offset_worst (stretch) | <= 250 uV | 147.5 uV, sch. | tt only | trim |
| untrimmed_offset sigma (stretch) | none | 1.01 mV, sch. | tt only | trim |
| offset_drift (stretch) | <= 2 uV/C | 2.87 uV/C worst seed, 5 of 40 above: missed, sch. | tt only | trim |
| trim_step (all 30 steps) | 200 to 450 uV | 274.8 to 280.3 uV, sch. | 244.8 uV ss_cold, 322.3 uV ff_hot, sch. | trim_step |
| wakeup (codes -15, 0, +15) | <= 2 us | 0.50 us (IN+ 0.2 V), sch. | 0.59 us ss_cold, sch. | wakeup |
| phase_margin | >= 55 deg | 63.0 deg, sch. | 60.6 deg ff_hot VDD/2, sch. | loop |
| ugb | >= 4 MHz | 5.94 MHz, sch. | 4.72 MHz ff_hot VDD-0.15, sch. | loop |
| startup (IN+ 0.2 V, final value checked) | <= 2 us | 0.021 us, sch. | 0.021 us tt, sch. | startup |
| follower_error | <= 3 mV | 0.95 mV, sch. | 1.86 mV ff_hot, sch. | follower |
| supply_current | <= 400 uA | 158.2 uA, sch. | tt only | supply |
| disabled_current (stretch) | <= 1 uA | (ff_hot only) | 0.993 uA ff_hot, sch. | supply |
| no_float | <= 10 mV | 0.44 mV, sch. | 0.44 mV tt, sch. | float |
| lockout | 0 changes | 0, sch. | 0 at every corner, sch. | lockout |
| function_tt (tester procedure, 2 seeds) | <= 250 uV | 113.0 uV, sch. | tt only | tester |
| function (every corner) | <= 250 uV | 113.0 uV, sch. | 113.0 uV tt, sch. | tester |
| model_wakeup | <= 15 % | not built (pending) | | model |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 (Icarus, RTL) | | logic |
| flow_violations / setup / hold slack | 0 / >= 0 / >= 0 ns | 0 / 18.04 / 0.29 ns (slow and fast Liberty) | | flow |

The project's own rows (same run): op_diff_mv at most 0.127 mV (limit 1 mV) in the loop,
follower, trim_step and trim benches; at ss_cold with IN+ at 0.45, 0.55 and 0.65 V (the input
pairs' handover) phase margin at least 64.5 deg and UGB at least 7.9 MHz; feedback gate at most
0.85 kohm (ss_cold) and 41 fF; Schmitt delay at most 3.2 ns, current at most 2.7 uA; start-up
with IN+ at 0.2 V ends with OUT at 0.1992 to 0.1999 V (row startup_final, 0.197 to 0.203). Both
planted faults (an EN-low pull-down cut in input_stage, a wrong ENTER key in the controller)
were caught.

![wake-up](doc/wakeup.png) ![offset against code](doc/trim_transfer.png)

The plots are from the same benches at tt (`make plots` after a signoff run).

What is not met, not built or not yet run stands in `signoff/pending`, which CI prints.

## Building and testing

Tools this project needs: ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module),
Icarus Verilog, Yosys (with read_slang), OpenROAD with ORFS ($FLOW_HOME), Python 3 with numpy
and pytest, the sky130A kit in $PDK_ROOT, and `signoff`, the sign-off command. `signoff run`
ends with one verdict line, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that
every failure is on the pending list).

    make check        # CI (.ci/run): build from source, the tests, signoff run on each
                      # configuration in signoff/, the pending list
    make test         # the measurement code's tests (pytest)
    make sim          # the tester procedure on the whole buffer at tt, and its wake-up
    make netlists     # xschem netlists of the leaf cells into build/xschem/
    make layout       # the drawn blocks' GDS (Magic) into build/layout/, and their PNGs
    make logic        # the controller's gate netlist (Yosys, sky130_fd_sc_hd) as SPICE
    make logic-test   # the controller's Icarus benches
    make flow         # the kit's OpenROAD flow on the controller
    make crossings    # each block's shortest bench at nine crossings, into doc/crossings.md
    make offset-terms # the offset sensitivity study at three corners (design notes, DR-10)

While designing, run one bench at one corner with
`signoff sim signoff/sika_rail.toml BENCH --corner tt`.

## Layout of the repository

- `xschem/`: the leaf cells (bias, input_stage, trim_dac and trim_dec, both written by
  gen_trim_dac.py, summing_stage, output_stage, schmitt, fb_gate), each device with the reason
  for its size.
- `layout/`: Magic Tcl scripts of the drawn blocks (input_stage, trim_dac); doc/blocks.md has
  the ports as built and the drawn blocks.
- `src/sika_rail.spice`: the top, hand-written SPICE, with estimated wire loads.
- `rtl/tm_ctrl.sv`, `synth/`, `tb/`, `flow/`: the test-mode controller, its synthesis to
  SPICE, its benches and its flow (doc/logic.md).
- `benches/`: ngspice decks and command benches, one for each bench of the configurations.
- `sika_meas/`: the measurement code (raw files, settling, offsets, trim codes, the tester
  procedure's decisions), with tests in `tests/` (doc/measurement.md).
- `signoff/`: the locked specification rows (copied, not edited), the project's
  configurations (the buffer, and one for each drawn block) and the pending list.
- `crossings/`, `studies/`: configurations for runs outside CI (the crossings, the offset
  study).
- `doc/`: design notes (each design failure with its cause and fix), the review table, the
  blocks as built, the crossings run, the controller and the measurement code.
