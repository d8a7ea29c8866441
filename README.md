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

The datasheet, doc/datasheet.md, is written for a designer who puts the buffer on a chip: pins,
operating conditions, electrical characteristics, the tester procedure with its timing, power-down
timing, the Python model with its trim yield, and what is not yet met.

## Results

The figures below come from one CI run (`.ci/run` on a clean clone, empty HOME), named just
above the table. Every whole-buffer bench simulates the extracted input stage and trim DAC
(Magic, with their wiring capacitance) with the other leaf cells as schematics and the
controller as the kit's standard-cell transistor netlists; the table calls this "extracted
core". The fb_gate and Schmitt benches are on the schematic. Where a row is judged at several
inputs or codes, "at tt" is the worst of them at tt and the worst column names the corner and
input.

CI run of 1bc250d (2026-12-26, 18:16 to 18:56 UTC): `.ci/run` green in 39.9 min (273
CPU-min), 423 tests passed; signoff/sika_rail.toml ends SIGNOFF PASS (43 of 43 spec items, the
three planted faults of the buffer caught); input_stage.toml and trim_dac.toml end SIGNOFF PASS.
The stretch rows are printed and gate nothing; those missed stand in signoff/pending.

| row | limit | at tt | worst (corner, input) | netlist | bench |
|---|---|---|---|---|---|
| trimmed_offset (share of 40 seeds within 250 uV) | >= 0.95 | 1.0 (40 of 40) | tt only | extracted core | trim |
| trimmed_offset_worst (stretch) | <= 250 uV | 138.6 uV (seed 20) | tt only | extracted core | trim |
| untrimmed_offset sigma (stretch) | none | 896.3 uV | tt only | extracted core | trim |
| offset_drift (stretch) | <= 2 uV/C | 2.71 uV/C worst seed, 8 of 40 above: missed | tt only | extracted core | trim |
| trim_step (all 30 steps) | 200 to 450 uV | 276.8 to 277.7 uV | 245.9 uV ss_cold, 320.7 uV ff_hot | extracted core | trim_step |
| wakeup (codes -15, 0, +15) | <= 2 us | 0.555 us (IN+ 0.2 V, code -15) | 0.601 us ss_cold, 0.2 V, code +15 | extracted core | wakeup |
| phase_margin | >= 55 deg | 71.5 deg (VDD-0.15 V) | 65.8 deg ff_hot, VDD/2 | extracted core | loop |
| ugb | >= 4 MHz | 6.11 MHz (VDD-0.15 V); 9.02 MHz at VDD/2 | 4.72 MHz ff_hot, VDD-0.15 V | extracted core | loop |
| startup (IN+ 0.2 V, final value checked) | <= 2 us | 0.012 us | 0.012 us tt | extracted core | startup |
| follower_error | <= 3 mV | 0.429 mV | 0.940 mV ff_hot | extracted core | follower |
| supply_current | <= 400 uA | 246.6 uA | tt only | extracted core | supply |
| disabled_current (stretch) | <= 1 uA | (ff_hot only) | 0.082 uA ff_hot | extracted core | supply |
| no_float | <= 10 mV | 0.37 mV | 0.37 mV tt | extracted core | float |
| lockout | 0 changes | 0 | 0 at every corner | extracted core | lockout |
| function_tt (tester procedure, 2 seeds) | <= 250 uV | 57.2 uV | tt only | extracted core | tester |
| function (every corner) | <= 250 uV | 57.2 uV | 112.5 uV ss_cold, seed 2 | extracted core | tester |
| model_wakeup (model against transistors, six cases a corner) | <= 15 % | 3.0 % | 11.4 % ff_hot | model, extracted core | model |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | | RTL (Icarus) | logic |
| flow_violations / setup / hold slack | 0 / >= 0 / >= 0 ns | 0 / 18.04 / 0.29 ns | slow and fast Liberty | gates | flow |

The project's own rows in the same run, all met except the stretch rows named below:
the model's population of 20,000 parts a corner, trimmed by the tester procedure with each
reading carrying the buffer's noise over its 10 us window, all within 250 uV at every corner
(worst 212.2 uV at ff_hot, none stopped without a decision; limit a share of 0.95);
op_diff_mv at most 0.27 mV (limit 1 mV) in the loop, follower, trim_step, oppoint, trim and
noise runs; class-AB margin at least 83 mV and quiescent current 134.8 to 184.4 uA (ss_cold to
ff_hot; 164.4 uA at tt); cascodes and summing mirror at least 89.7 mV from triode at both input
ends (limit 50 mV); MPO's header degenerates it by gm x R of 0.017 to 0.024 (limit 0.05); the
output pole gm_out / 20 pF at 33.8 to 35.0 MHz; cascodes at full scale 0.97 of their nominal
current; at ss_cold with IN+ at 0.45, 0.55 and 0.65 V (the pairs' handover) phase margin at
least 76.1 deg and UGB at least 14.2 MHz; code-shift entries of +15, -15 and -10 at 10 MHz with
no code error and steps of 248.6 to 317.1 uV, and after EN low for 1 us the code nets back at 0
within 16.4 to 27.8 ns and OUT within 1 mV of its code-0 value 0.22 to 0.35 us after EN rises;
start-up ends with OUT at 0.1997 to 0.1999 V and never above VDD; feedback gate at most 0.85
kohm and 41 fF; Schmitt delay at most 3.2 ns; the DAC line with code +15 within 1 mV after 0.36
to 0.57 us (limit 0.7 us, dac_line bench). Stretch rows missed: MNO's headroom (38.1 mV at
ff_hot against 50 mV), DC loop gain (69.8 to 76.1 dB at VDD/2 and down to 46.6 dB at VDD-0.15 V,
against 80 and 55 dB), PSRR with IN+ at VDD-0.15 V at ff_hot (36.9 dB at 100 kHz and 17.4 dB at
1 MHz, against 40 and 20 dB; 39.6 and 19.8 dB there at tt), and the input noise estimate (67.2
nV/rtHz at 10 kHz at tt, 58.4 to 78.7 over the corners, against 30 and 45). The design notes
have the attempts. The three planted faults of the buffer (an EN-low pull-down cut in the drawn
input stage and its schematic, the bias's start-up path to the DAC line cut by a mistyped label,
a wrong ENTER key in the controller) were caught.

The drawn blocks have their own configurations, both ending SIGNOFF PASS in the same run (DRC
clean, LVS match, extracted; the input stage's planted layout fault, two drains swapped, caught
by LVS). signoff's DRC runs no antenna rules, so `make layout` runs Magic's antenna check on both
blocks and fails on any violation (signoff/pending, drawn_antenna).

| block | rows | figures | area |
|---|---|---|---|
| input_stage | input_stage_gm >= 160 uS at 0.15 V, VDD/2 and VDD-0.15 V; input_stage_tail <= 10 % | 169.2 uS (ff_hot, 0.15 V) to 249.8 uS; tail within 6.9 % | 6433 um2 |
| trim_dac | trim_dac_monotonic (smallest step of 31 codes) >= 22 nA; trim_dac_dnl <= 0.18 LSB | 64.5 nA; 0.005 LSB | 5199 um2 |

Runs outside CI, each recorded where it is described:

- `make crossings` (run of 3dd6e36, extracted core, doc/crossings.md): nine crossings of
  process, supply, temperature and passives. Every binding row is met at all nine: phase margin
  at least 61.7 deg (ss, 1.71 V, -40 C, resistors and capacitors low), UGB at least 4.45 MHz,
  follower error at most 1.22 mV (fs, 1.71 V, 85 C), supply current at most 267 uA (ff, 1.89 V,
  85 C, R/C high), disabled current at most 0.24 uA. The stretch rows of noise, PSRR
  at VDD-0.15 V (hot crossings) and loop gain are missed there as at the corners.
- `make offset-terms` (run of 3dd6e36, schematic and extracted core, design notes): the offset
  terms of each matched group at tt, ss_cold and ff_hot on both netlists. Every one of the 48
  compared terms of the extracted core lies within 3.3 % of the schematic's (limit 10 %), which
  is how the drawn core's mismatch is judged.
- `make yield` (run of 378f05a, model with its parameters from the extracted core, datasheet):
  the tester procedure's decisions on 100,000 parts a corner, each reading carrying the
  buffer's noise over its 10 us window (16.0, 13.9 and 18.7 uV rms at tt, ss_cold and ff_hot,
  from .noise). All are trimmed within 250 uV at tt and ff_hot, and 99,999 at ss_cold, where one
  part lies beyond the trim range and is rejected (untrimmed sigma 896 uV). No part is stopped
  without a decision, and the largest trimmed offset is 227.6 uV (ff_hot).
- `make trim-corners` (tree of e7d8b99, the second cut's output stage, extracted core): ten seeds
  at ss_cold and ff_hot, every one within 250 uV, worst 134.5 uV (design notes). Not run on the
  third cut.

![wake-up](doc/wakeup.png) ![offset against code](doc/trim_transfer.png)
![input stage layout](doc/input_stage_layout.png) ![trim DAC layout](doc/trim_dac_layout.png)

The wake-up plot (tt) and the offset against code (tt, ss_cold, ff_hot) are drawn by `make plots`
from the CI run above; the datasheet has the other curves.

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
    make offset-terms # the offset terms by matched group on the schematic and the extracted
                      # core at three corners, compared within 10 % (design notes, DR-10)
    make trim-corners # the trim of ten seeds at ss_cold and ff_hot (design notes)
    make yield        # the model's trim yield of 100,000 parts at three corners, into the datasheet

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
- `model/`: the Python model of the buffer (model/sika.py, one function a quantity) and its
  trim-yield run (population.py); the model bench (benches/model_bench.py) takes its
  parameters from block runs at the corner and compares its wake-up with the transistors'.
- `sika_meas/`: the measurement code (raw files, settling, offsets, trim codes, the tester
  procedure's decisions), with tests in `tests/` (doc/measurement.md).
- `signoff/`: the locked specification rows (copied, not edited), the project's
  configurations (the buffer, and one for each drawn block) and the pending list.
- `crossings/`, `studies/`: configurations for runs outside CI (the crossings, the offset
  study, the trim at the corners).
- `doc/`: the datasheet (doc/datasheet.md), design notes (each design failure with its cause and fix), the review table, the
  blocks as built, the crossings run, the controller and the measurement code.
