sika-rail review table
======================

This is the one table of review findings for sika-rail. It holds the faults found in the plan
before any circuit (DR-1 to DR-11), the two cases of the plan's second review (SR-1, SR-2), the
faults found by reviewing the first cut on transistors (FC-1 to FC-9), those met while the
input stage was drawn (LY-1), those the crossings run found (CR-1 to CR-3), the plan's review of
the third cut and the second speed range (DR-12 to DR-16), the review of the third cut's
issue (TC-1 to TC-9) and the tester procedure's reading noise (TP-1). Each row gives
the failing case, its severity, the fix (or the reason there is none) and the row, test or run
that covers it.

Severity is **high** where a row of the specification would fail or a bench would measure
something other than what its row says, **medium** where a budget or design target is missed
while the rows hold, and **low** for method and documents. Figures come from the runs that
doc/design-notes.md and the README name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Trim step at VDD/2: a DAC unit of IDAC gives 5 mV a step, and full scale starves the PMOS
       cascodes from code 7 up.
     - high
     - I_lsb = IDAC/16 (62.5 nA); top-load current per side at least twice (I_tail/2 + full
       scale).
     - Row trim_step at every corner; row cascode_full_scale (oppoint bench: both cascode
       currents at codes +15 and -15 above half their code-0 value, every corner).
   * - DR-2
     - Wake-up at code +15 or -15, ss_cold: a DAC gate line fed by one unit's current charges in
       about 5 us, and a bench at code 0 never sees it.
     - high
     - The reference diode carries all of IDAC; the wakeup bench runs codes -15, 0 and +15.
     - Row wakeup, both inputs, three codes, every corner, extracted core.
   * - DR-3
     - Phase margin at VDD/2, ss_cold: a standard-VT feedback gate is nearly off at mid-rail, and a
       loop broken between gate and INN hides its pole.
     - high
     - fb_gate of nfet_01v8_lvt and pfet_01v8_lvt; the loop bench injects on the amplifier side.
     - Rows fb_gate_ron and fb_gate_cin (every corner); rows phase_margin and ugb.
   * - DR-4
     - AC and DC benches need an EN-high operating point; a failed one silently becomes a
       transient operating point.
     - high
     - Lock high and the code on the pins in DC and AC benches; every register on the
       asynchronous reset; the operating point seeded from a settled transient from EN low.
     - Rows op_seed_loop, op_seed_follower, op_seed_trim_step, op_seed_trim, op_seed_oppoint.
       The planted cut of the start-up path is not built yet (signoff/pending).
   * - DR-5
     - A no-float check by operating points passes a node held only by leakage.
     - high
     - float bench: two transients with uic from all nodes low and all nodes high, EN low.
     - Row no_float; planted fault input_stage_no_csp_pull (CSP's pull-down gate on VSS, in the
       schematic and the layout script alike) must fail it.
   * - DR-6
     - EN low at ff_hot with IN above 0.4 V: the n-pair turns on from VDD through the loads, and
       the floating pair shorts GP's pull-up to GN's pull-down.
     - high
     - The EN-low level of every internal node is set in the leaf schematics.
     - supply bench: EN-low current at IN 0.15 V, VDD/2, VDD-0.15 V and with IN- at each rail
       (stretch row disabled_current).
   * - DR-7
     - Tester slips: an aborted shift, a code that did not take, an offset beyond the range, IN-
       still driven when the gate closes.
     - high
     - EN low before every entry; gate and driver order; the step check with two retries; clamp
       and reject.
     - Unit tests of sika_meas.tester and sika_meas.pattern; rows function_tt and function;
       rows codeshift_code and codeshift_step (lock low: +15, -15 and -10 shifted in at 10 MHz, code
       nets and the DAC step checked, every corner).
   * - DR-8
     - Class-AB stacks at ss_cold: two pfet_01v8 VSG do not fit in 1.71 V.
     - high
     - MPO, the floating PMOS and the PMOS stack in pfet_01v8_lvt (and, after FC-1, the NMOS loop
       in nfet_01v8_lvt).
     - Rows class_ab_margin (VDS - VDSAT of stacks, their sources and the floating pair at least
       50 mV) and class_ab_iq, oppoint bench, every corner.
   * - DR-9
     - A PMOS tail with a PMOS switch is in triode at VDD/2, ss_cold; a gap opens between the
       pairs.
     - high
     - NMOS tail, one NMOS switch at the n-pair's source feeding the p-pair through a PMOS
       mirror; p-pair at short L with its bulk on its source.
     - Row input_stage_tail (signoff/input_stage.toml: tail current within 10% at 0.15 V, VDD/2
       and VDD-0.15 V, every corner, extracted); rows input_regions_pm and input_regions_ugb
       (0.45, 0.55, 0.65 V at ss_cold).
   * - DR-10
     - Offset at ss_cold: the PMOS cascodes add about 0.8 mV, so 15 steps cover only 3 sigma.
     - medium
     - Larger cascodes (now W=160 L=2); a contribution table from a sensitivity run.
     - Table in doc/design-notes.md (make offset-terms, schematic and extracted core at three
       corners, compared within 10 %); row untrimmed_offset prints the 40-seed sigma.
   * - DR-11
     - CI time with the controller's gate netlist in every whole-circuit run.
     - medium
     - One settling transient a trim seed, codes as operating points in one ngspice session.
     - The CI log; run times in doc/design-notes.md.
   * - SR-1
     - A start-up that never happens passes the start-up row: a dead bias leaves OUT at VDD/2
       through the load, which looks settled.
     - high
     - IN+ at 0.2 V; the run fails unless OUT ends within 3 mV of IN+.
     - Row startup_final (0.197 to 0.203 V) and the settle check's --expect. A scratch run with
       the bias removed settled at 1.30 V and failed the new check.
   * - SR-2
     - A small offset gives c1 = 0 and a step of 0/0, so a good part is rejected.
     - medium
     - Shift +1 where c1 rounds to 0; a c2 of 0 is measured without a shift.
     - Unit tests in tests/test_trim.py and tests/test_tester.py.
   * - FC-1
     - Class-AB bias at ss_cold: MSN in triode (-73 mV), Iq 50.5 uA against 81.0 at tt, the output
       pole at 1.65 x UGB.
     - high
     - The NMOS translinear loop (DN1, DN2, MFN, MNO, MFN2) in nfet_01v8_lvt.
     - Rows class_ab_margin and class_ab_iq (62.0 / 85.1 / 105.1 uA at ss_cold / tt / ff_hot).
   * - FC-2
     - The first stage's gain is lost in the loads: 63.2 dB at tt VDD/2, 38.8 dB at ff_hot
       VDD-0.15 V.
     - medium
     - Longer PMOS cascodes (+5 to +6.5 dB) with the Miller zero moved to keep the phase. Larger
       loads and a wider MPO were tried and not kept (design notes). The 80 dB and 55 dB targets
       are not met.
     - Stretch rows dc_loop_gain_mid and dc_loop_gain_ends; signoff/pending
       (dc_loop_gain_target).
   * - FC-3
     - The PMOS cascodes were the largest offset term (0.79 mV of 1.12 mV) and set most of the
       drift.
     - medium
     - Cascodes at four times the area (0.36 mV at tt). A larger summing mirror cost 6 deg of
       phase margin at ff_hot and was not kept, so the mirror (0.61 mV) is now the largest term.
     - DR-10 table; rows untrimmed_offset and offset_drift (stretch).
   * - FC-4
     - The tail left saturation at IN+ 0.15 V, so the p-pair got 14.9 uA (tt) and 13.9 uA
       (ff_hot) against 16.7 uA.
     - high
     - VSW raised about 50 mV (its replica resistor RW at L=80).
     - Row input_stage_tail.
   * - FC-5
     - op_diff_mv of 0.025 mV against a 1 mV bound reads to signoff as a figure without its unit
       prefix, so a single-corner run flips the row to "not measured".
     - medium
     - as_printed = ["op_diff_mv"] on the loop, follower, trim_step and oppoint benches.
     - `signoff sim signoff/sika_rail.toml loop --corner tt --at vin=vdd/2` judges op_seed_loop.
   * - FC-6
     - A deck run by hand without the kit's ngbehavior=hsa reads W of an nf > 1 device as the
       finger width, a different circuit.
     - medium
     - sika_meas.bench.run_batch and sika_meas.ngpipe ask the session for ngbehavior and fail
       unless it is hsa; tests/cases/make_raw_cases.sh brings the kit's own spinit.
     - Unit tests in tests/test_bench_util.py and tests/test_ngpipe.py: a session without the
       setting, or with another value, fails.
   * - FC-7
     - The follower sweep ended 5 mV short of 0.15 V and VDD-0.15 V at 1.71 and 1.89 V; the
       start-up bench fed the bias and the load's reference before the chip had a supply.
     - high
     - The follower's input ramps to exactly 0.15 V and VDD-0.15 V at any supply (a slow
       triangle, each level passed in both directions). The startup bench feeds IBIAS through a PMOS mirror on the
       ramping bench supply and ramps the load's VDD/2 reference with VDD.
     - Row follower_error (the bench fails unless the ramp reaches both ends); rows startup,
       startup_final and startup_over_vdd (OUT at most 0.1 V above VDD during the ramp), every
       corner.
   * - FC-8
     - The review table was in two files, without severity.
     - low
     - This file; doc/review.md is gone.
     - None needed.
   * - FC-9
     - Decks and scripts opened with summaries and full explanations, against the house style.
     - low
     - The files touched in this cut, the README and doc/ rewritten to the house style.
     - None needed.
   * - LY-1
     - The drawn block's bench showed the p-pair's gm 34% under the n-pair's (133 to 152 uS
       against 182 to 250 uS), against equal gm within 20%.
     - medium
     - The PMOS mirror feeding the p-pair is 1:1.4.
     - Row input_stage_gm (at least 160 uS at 0.15 V, VDD/2 and VDD-0.15 V, extracted).
   * - CR-1
     - Phase margin 52.3 deg at ss, 1.71 V, -40 C with resistors and capacitors low, IN+ VDD/2
       (53.3 deg at 0.65 V), against 55 deg; ss_cold gives 63.0 deg. Low resistors move the
       nulling zero up and lower the first stage's Gm (not traced further).
     - high
     - Fixed by the third cut (TC-1): 62.4 deg at VDD/2 and at least 61.7 deg at every input
       there (make crossings, run of 3dd6e36).
     - make crossings (doc/crossings.md); loop bench at the crossing.
   * - CR-2
     - Follower error 4.42 mV at fs, 1.71 V, 85 C, against 3 mV; the start-up run's OUT ends at
       0.1966 V with IN+ at 0.2 V. The loop gain there is 44 dB at both ends.
     - high
     - Fixed by the third cut (TC-2): 1.22 mV, and the start-up run ends at 0.1994 V
       (make crossings, run of 3dd6e36).
     - make crossings (doc/crossings.md); follower and startup benches at the crossing.
   * - CR-3
     - Disabled current 2.33 uA at fs, 1.71 V, 85 C (the stretch row's corner, ff at 85 C, reads
       0.99 uA).
     - medium
     - Fixed by the third cut (TC-4): 0.24 uA (make crossings, run of 3dd6e36).
     - make crossings (doc/crossings.md); supply bench at the crossing.

   * - DR-12
     - RANGE high with a larger input tail: Gm1 and the Miller capacitance grow together, the top
       loads starve the cascodes, and the trim step falls about 1.4 x, so a code found with RANGE
       low no longer holds.
     - high
     - Input stage, DAC and bias identical in both ranges; slew from a boost on large input
       differences. Not built yet (second speed range, next issue).
     - Planned: trim_step and the tester procedure with RANGE high at tt. Listed in signoff/pending
       (second_speed_range).
   * - DR-13
     - Wake-up with RANGE high into 100 pF at ff_hot, capacitors high, IN+ 0.2 V lands at 1.5 to
       2.7 us with capacitance alone.
     - high
     - Slew boost on large input differences, the third cut's Iq kept. Not built yet.
     - Planned: wake-up row with RANGE high at every corner. Listed in signoff/pending.
   * - DR-14
     - RANGE low with an extra capacitor's plate on a rail loads OUT with about 9 pF (about 9 deg of
       phase margin); a switch at GP is weak at ss_cold and leaks at fs_hot.
     - high
     - Both plates parked on OUT with RANGE low; switches well on at their node, leakage under
       10 nA at fs_hot. Not built yet.
     - Planned: loop rows in both ranges, no_float and disabled current in both. Listed in
       signoff/pending.
   * - DR-15
     - The standard-VT header in MPO's source leaves the node between header and MPO (SPO)
       floating with EN low.
     - high
     - MPD3 (nfet_01v8 on ENB) pulls SPO to VSS, MPO's n-well on VDD; the stack's header node SP1
       is held at VDD by MPU3 (pfet on EN_I), so DP1 sees no voltage with EN low.
     - Row no_float at every corner (the float bench compares every internal node, SPO and SP1
       among them).
   * - DR-16
     - The header sits in the translinear loop and degenerates MPO: a 125 ohm header lowers Iq and
       gm and costs phase margin at the slow crossing with R/C low.
     - high
     - HPS, a header at DP1's source at MPO's current density (1/12 of HPO), so the loop cancels
       the drop; HPO is pfet_01v8 W=360 L=0.25, gm(MPO) x R about 0.02 at Iq.
     - Rows header_degeneration (at most 0.05), class_ab_iq and class_ab_margin at every corner;
       make crossings (phase margin at ss, 1.71 V, -40 C, R/C low).
   * - TC-1
     - Phase margin 52.3 deg at ss, 1.71 V, -40 C with R/C low (CR-1): the Miller caps 21 % low,
       the output pole only 1.6 x the UGB.
     - high
     - Class-AB stacks at 1.5 x (Iq 135 to 184 uA), Miller caps 25 x 25 um, RZ L=55, MPO W=60; the
       output pole is about 3 x the UGB at that crossing.
     - Row phase_margin at every corner; make crossings; out_pole_mhz printed by the oppoint
       bench.
   * - TC-2
     - Follower error 4.42 mV at fs, 1.71 V, 85 C (CR-2): MC1/MC2 in triode at IN+ 0.15 V.
     - high
     - MPO's VSG raised by the larger Iq, so MC1/MC2 keep 50 mV there.
     - Rows follower_error and headroom at every corner; make crossings.
   * - TC-3
     - MNO within 50 mV of triode at IN+ 0.15 V at fs_hot and ff_hot.
     - medium
     - MNO W=60 to 120 (three attempts, design notes); 38 to 40 mV remain. Listed in
       signoff/pending.
     - Stretch row mno_headroom at every corner.
   * - TC-4
     - Disabled current 0.994 uA at ff_hot and 2.33 uA at fs, 1.71 V, 85 C (CR-3): lvt PMOS
       leakage of MPO, the floating PMOS and two bias inverters.
     - medium
     - Header HPO, floating PMOS at L=1, bias inverters' PMOS at L=0.5.
     - Stretch row disabled_current; make crossings (supply bench at fs, 1.71 V, 85 C).
   * - TC-5
     - Input noise 66 nV/rtHz at 10 kHz at tt, 94 % from the summing mirror MM1/MM2.
     - medium
     - None kept: three attempts (longer mirror, larger mirror, source degeneration) cost phase
       margin or the mirror's headroom (design notes). Listed in signoff/pending.
     - Stretch rows input_noise and input_noise_tt (loop bench, .noise estimate).
   * - TC-6
     - Closed-loop PSRR at ff_hot with IN+ at VDD-0.15 V under 40 dB at 100 kHz and 20 dB at 1 MHz.
     - medium
     - None yet. Listed in signoff/pending.
     - Stretch rows psrr_100k and psrr_1m (loop bench, every corner, three inputs).
   * - TC-7
     - No transistor bench showed EN low clearing a held code.
     - medium
     - The code-shift run of -15 goes on with EN low for 1 us and high again.
     - Rows codeshift_en_clear (100 ns) and codeshift_en_return (2 us) at every corner.
   * - TC-8
     - Drawn input stage: antenna ratio 572.8 against 400 on ENB's metal 2; loads D A B A B D
       with their centroids 4.25 um apart; INN coupled twice INP's capacitance to VSW; 64 % of
       the cell empty. signoff's drc runs no antenna rules.
     - high
     - Input stage redrawn (loads D A B B A D, input tracks mirrored between rows, 6,433 um2);
       make layout runs Magic's antenna check on both drawn blocks and fails on any violation.
     - make layout (CI builds it); signoff run of signoff/input_stage.toml; pending row
       drawn_antenna ('tool:').
   * - TC-9
     - The schematic-to-extracted mismatch compared two 40-seed sigmas, a bound that fails about
       one correct netlist in five; make sim failed on a fresh clone (no layout built).
     - low
     - make offset-terms compares every offset term of the schematic and the extracted core
       (within 10 %); make sim builds the layout first.
     - make offset-terms (design notes); make sim on a fresh clone.
   * - TP-1
     - Tester procedure: 1 us Vos readings carry 23 to 35 uV rms of noise against the 50 uV
       Vos(0) band, stopping 14 to 37 % of parts.
     - high
     - 10 us windows, 100 uV band.
     - Row trim_yield_noise, every corner; make yield.

Open points below the bar:

- "Every sampled bit is the same in follower operation" holds only for clean signals: the
  controller's Icarus bench shows that a slow random signal with 2 mV of noise gives mixed bits
  (1 in 43). Only ENTER never being seen is held. Lock high removes the path.
- The summing mirror's cascodes MMC1/MMC2 read -3.5 mV of VDS - VDSAT at ff_hot at one of the
  input ends (oppoint bench with them added to the mirror figure, scratch run of the third cut);
  no row holds them.
- At ss_cold the p-pair's common source CSP takes about 10 us after EN to rise to its level
  (IN+ at VDD/2), and its ramp couples into IN- and IN+: the tester's first Vos(0) window reads
  7 uV low and V(IN-) - V(OUT) reaches 34.8 uV at its start, against the 50 uV driver bound
  (design notes, Tester procedure).
