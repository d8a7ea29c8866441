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

CI run of c84c614 (2026-12-25, 20:02 to 20:30 UTC): `.ci/run` green in 28.3 min, 354 tests
passed; signoff/sika_rail.toml ends SIGNOFF PASS (37 of 37 spec items, the three planted faults
of the buffer caught); input_stage.toml and trim_dac.toml end SIGNOFF PASS. The stretch rows
are printed and gate nothing; those missed stand in signoff/pending.

| row | limit | at tt | worst (corner, input) | netlist | bench |
|---|---|---|---|---|---|
| trimmed_offset (share of 40 seeds within 250 uV) | >= 0.95 | 1.0 (40 of 40) | tt only | extracted core | trim |
| trimmed_offset_worst (stretch) | <= 250 uV | 123.9 uV (seed 3) | tt only | extracted core | trim |
| untrimmed_offset sigma (stretch) | none | 800.4 uV | tt only | extracted core | trim |
| offset_drift (stretch) | <= 2 uV/C | 4.77 uV/C worst seed, 19 of 40 above: missed | tt only | extracted core | trim |
| trim_step (all 30 steps) | 200 to 450 uV | 276.4 to 281.9 uV | 245.7 uV ss_cold, 318.9 uV ff_hot | extracted core | trim_step |
| wakeup (codes -15, 0, +15) | <= 2 us | 0.566 us (IN+ 0.2 V, code -15) | 0.637 us ff_hot, VDD/2, code +15 | extracted core | wakeup |
| phase_margin | >= 55 deg | 63.1 deg (VDD/2) | 59.3 deg ff_hot, VDD/2 | extracted core | loop |
| ugb | >= 4 MHz | 6.37 MHz (VDD-0.15 V); 9.05 MHz at VDD/2 | 4.89 MHz ff_hot, VDD-0.15 V | extracted core | loop |
| startup (IN+ 0.2 V, final value checked) | <= 2 us | 0.012 us | 0.012 us tt | extracted core | startup |
| follower_error | <= 3 mV | 0.706 mV | 1.731 mV ff_hot | extracted core | follower |
| supply_current | <= 400 uA | 163.8 uA | tt only | extracted core | supply |
| disabled_current (stretch) | <= 1 uA | (ff_hot only) | 0.994 uA ff_hot | extracted core | supply |
| no_float | <= 10 mV | 0.34 mV | 0.34 mV tt | extracted core | float |
| lockout | 0 changes | 0 | 0 at every corner | extracted core | lockout |
| function_tt (tester procedure, 2 seeds) | <= 250 uV | 4.1 uV | tt only | extracted core | tester |
| function (every corner) | <= 250 uV | 4.1 uV | 143.0 uV ff_hot, seed 2 | extracted core | tester |
| model_wakeup (model against transistors, six cases a corner) | <= 15 % | 6.4 % | 9.0 % ss_cold (VDD/2, code +15) | model, extracted core | model |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | | RTL (Icarus) | logic |
| flow_violations / setup / hold slack | 0 / >= 0 / >= 0 ns | 0 / 18.04 / 0.29 ns | slow and fast Liberty | gates | flow |

The project's own rows in the same run, all met except the two stretch rows of loop gain:
op_diff_mv at most 0.22 mV (limit 1 mV) in the loop, follower, trim_step, oppoint and trim
benches; class-AB margin at least 118 mV and quiescent current 63.3 to 106.9 uA (ss_cold to
ff_hot); cascodes at full scale 0.97 of their nominal current; at ss_cold with IN+ at 0.45, 0.55
and 0.65 V (the pairs' handover) phase margin at least 66.9 deg and UGB at least 11.3 MHz;
code-shift entries of +15, -15 and -10 at 10 MHz with no code error and steps of 277.5 to
278.1 uV at tt (248.6 to 319.1 uV over the corners); start-up ends with OUT at 0.1989 to
0.1999 V and never above VDD; feedback gate at most 0.85 kohm and 41 fF; Schmitt delay at most
3.2 ns; the DAC line with code +15 within 1 mV after 0.35 to 0.60 us (limit 0.7 us, dac_line
bench). The stretch rows dc_loop_gain_mid and dc_loop_gain_ends read 62.4 to 71.2 dB at VDD/2
and 45.4 to 75.1 dB at 0.15 V and VDD-0.15 V, against 80 and 55 dB (the design notes have
the three attempts). The three planted faults of the buffer (an EN-low pull-down cut in the
drawn input stage and its schematic, the bias's start-up path to the DAC line cut by a
mistyped label, a wrong ENTER key in the controller) were caught.

The drawn blocks have their own configurations, both ending SIGNOFF PASS in the same run (DRC
clean, LVS match, extracted; the input stage's planted layout fault, two drains swapped, caught
by LVS):

| block | rows | figures | area |
|---|---|---|---|
| input_stage | input_stage_gm >= 160 uS at 0.15 V, VDD/2 and VDD-0.15 V; input_stage_tail <= 10 % | 169.2 uS (ff_hot, 0.15 V) to 249.8 uS; tail within 6.9 % | 15438 um2 |
| trim_dac | trim_dac_monotonic (smallest step of 31 codes) >= 22 nA; trim_dac_dnl <= 0.18 LSB | 64.5 nA; 0.005 LSB | 5199 um2 |

Runs outside CI, each recorded where it is described:

- `make crossings` (run of eb58c1b, extracted core, doc/crossings.md): nine crossings of
  process, supply, temperature and passives. Two rows are missed there and listed in
  signoff/pending: phase margin 52.3 deg at ss, 1.71 V, -40 C with resistors and capacitors low
  (IN+ VDD/2), and follower error 4.42 mV at fs, 1.71 V, 85 C, where the start-up run also
  fails its own final-value check. The disabled current reads 2.33 uA at fs, 85 C (stretch), and
  of the stretch rows of loop gain dc_loop_gain_mid is missed at all nine crossings and
  dc_loop_gain_ends at seven.
- `make trim-corners` (tree of e7d8b99, extracted core): ten seeds at ss_cold and ff_hot, every
  one within 250 uV, worst 134.5 uV (design notes).
- The trim at tt with 120 seeds on the schematic and on the extracted core (signoff sim trim
  --samples 120): untrimmed sigma 817.9 and 861.4 uV (+5.3 %). The 40 locked seeds give 685.1
  and 800.4 uV (+16.8 %), which the other sets of 40 seeds show to be sampling (design notes).
- `make offset-terms` (run of ae41436, schematic and extracted core, design notes): the offset
  terms of each matched group at tt, ss_cold and ff_hot on both netlists. Every one of the 48
  compared terms of the extracted core lies within 5.2 % of the schematic's (limit 10 %), which
  is how the drawn core's mismatch is judged.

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
