# sika-rail review table

The findings of the plan's design review (DR-1 to DR-11, each a failing case of the plan as
first written and its fix, now in the architecture), with the test, row or run that covers
each in this project and its status now. Status words: **met** (the named row or test passes
in the named run), **open** (listed in signoff/pending, with its reason), **not built** (the
part it needs does not exist yet). Runs are schematic simulations unless marked; figures are from the CI run of commit 343751e.

| id | finding (short) | covered by | status |
|---|---|---|---|
| DR-1 | Trim step 5 mV and cascode starvation when the DAC unit was IDAC | trim_step bench: every step of 30 pairs at every corner (row trim_step) | met: steps 244.8 to 322.3 uV over the three corners (CI run of 343751e); the operating point printing both cascode currents at codes +15 and -15 is not built (pending dr1_cascode_currents) |
| DR-2 | Wake-up at code +/-15 slowed by a DAC line fed by a unit diode | trim_dac reference diode carries all of IDAC; wakeup bench runs codes -15, 0, +15 at each input and corner (row wakeup) | met: worst 0.59 us (ss_cold, IN+ 0.2 V) |
| DR-3 | Feedback gate of standard-VT devices nearly off at mid-rail | fb_gate of nfet_01v8_lvt + pfet_01v8_lvt; fb_gate bench (project rows fb_gate_ron, fb_gate_cin at every corner); loop bench probes on the amplifier side of the gate | met: ron at most 0.85 kohm, 41 fF (ss_cold); PM at least 60.6 deg |
| DR-4 | AC/DC benches need an EN-high operating point | lock high and code on the pins in DC/AC benches; every register on the asynchronous reset; operating point seeded from a settled EN-low-to-high transient (benches/opseed.sp); op_diff_mv rows (op_seed_loop, op_seed_follower, op_seed_trim_step, op_seed_trim) | met: op_diff_mv at most 0.127 mV; the planted cut of the start-up path is not built (pending fault_startup_cut) |
| DR-5 | No-float check by operating points passes a node held by leakage | float command bench: two uic transients (all analog-block nets at 0 and at VDD), 6 us EN low, 99 nodes compared (row no_float) | met: 0.44 mV worst (tt); planted fault input_stage_no_csp_pull (CSP's pull-down never on) must fail no_float: scratch run at tt gave 43.8 mV at CSP |
| DR-6 | EN-low shorts through the n-pair and the floating pair | EN-low levels of every internal node in the leaf schematics; supply bench measures EN-low current at IN+ 0.15 V, VDD/2, VDD-0.15 V and with the gate open and IN- at each rail (row disabled_current) | met (stretch row): 0.993 uA at ff_hot, above the architecture's 0.5 uA budget (design notes) |
| DR-7 | Tester slips (aborted shift, code that did not take, range, IN- left driven) | sika_meas.tester decisions with unit tests (tests/test_tester.py: aborted shift and retry, code that did not take, offset beyond range, driver left on IN-, data on the wrong edge in tests/test_pattern.py); tester bench (rows function_tt, function) | unit tests pass (make test); function_tt and function met: at most 113.0 uV over 2 seeds at three corners |
| DR-8 | Class-AB stack does not fit with pfet_01v8 | MPO, floating PMOS and PMOS stack are pfet_01v8_lvt (xschem/output_stage.sch) | the output-stage operating-point bench (Iq, VFP, VDS-VDSAT margins at every corner) is not built (pending dr8_output_op) |
| DR-9 | PMOS tail in triode at VDD/2, gap between pairs | NMOS tail and one-NMOS switch into a PMOS mirror (xschem/input_stage.sch); project rows input_regions_pm and input_regions_ugb (loop at 0.45, 0.55, 0.65 V, ss_cold); follower sweep at every corner | met: PM at least 64.5 deg, UGB at least 7.9 MHz at 0.45 to 0.65 V, ss_cold; follower at most 1.86 mV; the tail-current check (within 10% at VDD/2 and VDD-0.15 V) is not built (pending dr9_tail_current) |
| DR-10 | PMOS cascodes add offset | cascodes pfet_01v8_lvt W=80 L=1 (80 um2); trim row prints the untrimmed sigma of 40 seeds | untrimmed sigma 1.01 mV over 40 seeds at tt (budget 1.0 mV); the contribution table from a sensitivity run is not built (pending dr10_offset_contributions) |
| DR-11 | CI time | one settling transient a trim seed, codes as operating points in one ngspice session; times in doc/design-notes.md | measured: trim seed about 38 CPU-s at tt; tester run 2.7 to 3.1 CPU-min at ss_cold; whole signoff run 12.5 min wall (design notes) |

Points below the bar (from the plan's review, and found here):
- "Every sampled bit is the same in follower operation": the controller's Icarus bench shows
  that a slow random signal with 2 mV of noise gives mixed bits (1 in 43); only ENTER never
  being seen is held. Lock high removes the path; with lock low a random ENTER is possible
  but rare (doc/logic.md).
