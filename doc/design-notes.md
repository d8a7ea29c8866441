# sika-rail design notes

Each entry says what failed, why, and how it was fixed. Figures name the run that made them and
are schematic simulations (ngspice 45, sky130A models) unless marked otherwise. Where a budget
moved between blocks, the entry says so.

## Run times (design review DR-11)

- One trim seed, tt, schematic with the controller's gate netlist: about 38 CPU-s
  (`signoff sim signoff/sika_rail.toml trim --corner tt`, two seeds in 1 min 15 s of CPU),
  against the 1.5 CPU-min budget. One settling transient, then operating points only.
- One tester run (the whole procedure on one seed, two or three passes), as the tester bench
  prints it (cpu_min) in the CI run of commit 6bb41e4: 2.6 to 2.9 CPU-min at tt, 2.7 to 3.1
  CPU-min at ss_cold, 2.4 to 2.6 at ff_hot, against the 10 CPU-min budget; a measure-only pass
  costs about 12 s and a shift pass about 130 to 170 s (trtol=1, see below). In the CI run of
  343751e, on a less loaded machine: 2.2 to 2.3 CPU-min at tt, 2.3 to 2.4 at ss_cold, 2.1 at
  ff_hot.
- The whole .ci/run: 12.5 min wall, 91 CPU-min (commit 6bb41e4); 10.7 min wall, 77 CPU-min
  (commit 343751e), on 8 cores.
- Whole-circuit transients cost about 1.2 CPU-s per microsecond of simulated time for one
  buffer with its controller (supply bench: 20 us in 23 s at tt).
- make offset-terms (six runs, the schematic and the extracted core at three corners, -j 2):
  7 min 42 s wall and 12.2 CPU-min on ae41436, about 2 min a schematic run and 2.7 min an
  extracted one. It stays outside CI.
- The model bench: 4 min 45 s at tt alone (`signoff sim ... model --corner tt`), most of it
  the whole buffer's two wake-up runs and the two loop runs; the block runs take about 45 s.
  With it the CI run of c84c614 took 28.3 min wall and 195 CPU-min (the spec rows 1555 s),
  against 19.8 to 24.2 min before, close to the 30 min that CI aims at.
- With the third cut, the PSRR and noise runs in the loop bench and the EN-low pulse in the
  code-shift bench, the CI run of eba5f84 took 20.3 min wall and 137 CPU-min (the spec rows
  1054 s), on 8 cores with nothing else running.
- The loop bench's PSRR run and noise step (tt, ngspice's own analysis times in a copy of the
  VDD/2 run of c9f4dff): the PSRR run costs 0.77 CPU-s in each run, and the noise analysis with
  the operating point after it 1.3 CPU-s, at VDD/2 only, against about 17 CPU-s for the whole
  run. The model bench's two loop runs a corner carry both as well, so CI gains about 21 CPU-s
  over its 12 loop runs and 6 model loop runs.
- The code-shift run of -15 with EN low for 1 us after the hold (aea2fe9): 213.5 CPU-s at tt
  against 171.0 CPU-s for the same run without it, the two decks run side by side on the same
  netlist, so +42 CPU-s, about 2 CPU-min over the three corners if the other corners cost the
  same. The 3.5 us added hold EN's fall, the EN-low time and a whole wake-up. Run one after
  the other through `signoff sim -j 1` at a load of 4 to 7 the two read 180.0 and 180.8 CPU-s,
  so the machine's load moves these times as much as the change does.

- The tester bench with 10 us windows (signoff sim at the three corners, two seeds each, on the
  mended tree, this machine): 7.23 to 7.26 CPU-min a seed at tt, 14.8 to 14.9 at ss_cold and
  13.4 to 14.5 at ff_hot, 72.1 CPU-min in all, against 6.47 to 6.50, 7.18 and 14.1 (two and
  three passes) and 12.4 to 12.9, 59.6 CPU-min in all, in a clean-clone CI run of c6b1294 on the
  same machine. A measure-only pass costs 32 to 37 CPU-s (22 to 26 before) and a shift pass 394
  to 449 (345 to 436); ss_cold seed 2 takes a third pass (Tester procedure, below). The whole
  CI run of c6b1294 took 37.7 min wall and 260 CPU-min here, peak RSS of one process 2.5 GB,
  against the 20.3 min and 137 CPU-min of the run of eba5f84 on the earlier machine. The
  benches are the same (c6b1294 changes only documents after eba5f84), so this machine takes
  1.9 times the CPU time, and CI is over its 200 CPU-min aim here before this change.
- The clean-clone CI run of 1bc250d (the mended procedure and the noisy-trim row), on the same
  machine: 39.9 min wall and 272.8 CPU-min, against 37.7 min and 260.0 CPU-min for c6b1294
  (+12.8 CPU-min, +4.9 %, nearly all of it the tester bench's longer windows and ss_cold seed 2's
  third pass). Sampling `free` every 5 s, the machine's used memory peaked at 17.2 GB, 8 to 11
  min into the run, when the six wake-up runs (three buffers in each deck, 2.57 GB RSS for one
  at tt, measured alone) ran beside the loop runs, and a second peak of 13.2 GB came at 26 min
  with the code-shift, tester and model runs together. One tester shift pass at tt, the old and
  the new deck run side by side alone: 1.12 and 1.20 GB RSS, 349 and 355 CPU-s. This change
  leaves the wake-up runs as they were, but their six runs side by side already exceed the
  12 GB that CI's peak should stay under, and CI is over 30 min and 200 CPU-min here before
  and after this change; both are open points for the next change of CI.
- A second pair of clean-clone CI runs, one after the other on the same machine, with the used
  memory sampled in both: 8eec98e (the final tree of this change) 37.3 min wall, 257.7 CPU-min,
  peak 17.24 GB; c6b1294 37.6 min, 261.6 CPU-min, peak 17.25 GB. The two runs of c6b1294 differ
  by 1.6 CPU-min and those of this change by 15 CPU-min, so the change's cost in CPU time is
  within the spread between runs, and it leaves the peak memory where it was.

## Signal path

- **DAC unit length L=44 um had no model bin.** The 22 um2 unit was first drawn 0.5 x 44; the
  kit's nfet_01v8 bins stop at L=20. Fix: W=1.1 L=20 (22 um2, the same area and sigma).
- **pfet_01v8_lvt at L=0.15 has no model** (the kit's lvt PMOS starts at L=0.35). Fix: every
  lvt PMOS at L >= 0.35 (output stage 0.5, cascodes 1, mirror 1, feedback gate 0.35).
- **PMOS cascodes in triode.** With a wide lvt MPO the quiescent VSG is small, GP sits high and
  the cascodes MC1/MC2 had under 50 mV of VDS - VDSAT. Cause: too large a drop across the top
  loads plus a high GP. Fix: a smaller MPO (W=48) and a top-load drop of about 0.15 V.
- **Limit cycle with cascode (Ahuja) compensation.** Feeding the Miller current into the
  cascode sources made a loop that rang at the output stage's quiescent point. Fix: direct
  Miller caps from OUT to GP and GN through zero-nulling res_high_po resistors (RZP/RZN).
- **IDAC copy 56% high.** A narrow W=1 PMOS mirror device gave 1.56 uA against 1 uA (narrow
  width effect against the W=10 diode). Fix: MID uses the diode's 5 um finger width, L=10.
- **Trim step too large.** At first gm_n was low and the step about 500 uV. Fix: the n-pair
  widened to W=160 L=2 in weak inversion (gm_n near 0.22 mS); step 278 uV at tt
  (trim_step bench, schematic).
- **p-pair and n-pair gm unbalanced.** Fix: the switch feeds the p-pair through a 1:1 PMOS
  mirror, so both pairs run on the same 16 uA, with the p-pair at W=240 L=0.25.

## trim_dac (generated by xschem/gen_trim_dac.py)

- **Decoder leakage at ff_hot.** Minimum-L decoder PMOS leaked 44 nA in total with EN low.
  Fix: decoder at L=0.5 (0.27 nA).
- **nfet source-follower switches pumped D0..D3 above VDD** (2.4 V, up to 6 V with pull-downs)
  while the IDAC line ramped at enable: a follower can only source into Dk. Fix: PMOS
  switches, active-low gates, which sink that charge.
- **lvt switches at L=0.35 leaked 153 nA each at ff_hot.** Fix: L=1 (1.5 nA), which still
  passes 0.47 uA at 50 mV drop at ss_cold.
- **Pull-ups at L=1 kicked Dk 0.2 V above VDD at the EN edge** (channel charge). Fix: L=0.5.
- **Floating NAND stack nodes with EN low.** Fix: a PMOS keeper on each stack node; the
  block-level float check (uic from all low and all high) then ends identical on all 46 nodes.
- **Trapezoidal integration gave false source currents after the EN edge** in the DAC's own
  bench at ff_hot. Fix: `.option method=gear` in that bench.

## fb_gate

- **The three-level resistance reading missed the peak.** At ss_cold the on-resistance is
  0.52 kohm at VDD/2 but 0.83 kohm at 0.95 V, where the nfet fades and the pfet takes over.
  Fix: the bench also sweeps 0.15 V to VDD-0.15 V and prints ron_max_kohm, held to 2 kohm by a
  project row; the gate is 10 um nfet_01v8_lvt with 20 um pfet_01v8_lvt.

## Logic and flow

- **First flow run: -50.9 ns setup slack on pin to code.** An output delay of 70 ns on the code
  outputs subtracted from the 20 ns max-delay bound. Fix: no output delay; the code has its
  own 30 ns bound from clk.
- **The slack script printed 0.000** (sta::worst_slack_cmd). Fix: sta::worst_slack -max/-min.
- **A slow random input gave mixed din bits** in the controller's follower case (2 mV of noise,
  2 us low-pass: 1 bit in 43 read differently). Cause: where the signal turns at a Schmitt
  threshold, noise decides which crossing comes first, so "every sampled bit is the same"
  holds only for clean signals. Fix: that case now requires only that ENTER is never seen; the
  chance of a random ENTER (about once per 65,000 clock edges) only exists with lock low. Kept
  as an open point in the review table.

## Benches

- **The controller's flip-flops missed bits in the whole-circuit transient** (tester bench, tt,
  seed 1: the code -1 shifted in left the controller at 0, so the measured step was 0 and the
  procedure retried). The Schmitt outputs carried the right 37 bits on the right edges; the
  controller alone, clocked straight from a PWL source, worked. Cause: its clock is a Schmitt
  output, which sets no breakpoint, and at the default trtol=7 ngspice crossed the flip-flops'
  switching in steps of about 0.6 ns. Fix: `.option trtol=1` in the tester and lockout decks
  (a 0.1 ns step cap also worked, 9 min a pass). The lockout bench with lock low then sees the
  3 code-bit changes of +5 to -3 (scratch run at tt); before the fix it saw none.

- **ngspice used the EN source's dc value for the transient's operating point** ("dc value used
  for op instead of transient time=0 value"), so a source `dc {vdd} pwl(0 0 ...)` started the
  transient enabled. Fix: EN sources carry dc 0; the seeding step sets the dc value high with
  alter after the transient.
- **Follower DC sweep fell back to gmin stepping at every point** (125 points, 6 min 47 s at tt).
  Cause: the DC iteration limit itl2 (50) is too low for the loop with the controller's gates.
  Fix: `.option itl2=500`, which went into trim_step only; the follower deck never had it, and
  with it the follower still needs gmin stepping (second cut, below).
- **Trim by DC sweeps of all 31 codes at three temperatures took about 7 CPU-min a seed**, with
  gmin stepping after each temperature change. Fix: one ngspice session a seed
  (sika_meas.ngpipe), one operating point for each code the procedure asks for.
- **Command benches did not get the kit's standard-cell netlists** (signoff adds them to a
  deck's netlist, not to a command bench's). Fix: the command benches include the kit's own
  sky130_fd_sc_hd SPICE file where $SIGNOFF_NETLIST lacks the cells.

- **The loop bench's first noise step voided its VDD/2 run** (`signoff sim ... loop --corner
  tt`, working tree of c9f4dff), phase margin and UGB with it. It asked for the summing mirror's
  noise as onoise_m.xb.xdut.xsum.xmm1...; the kit's MOSFETs name their noise vectors
  onoise.m.<device>, and ngspice reads the part before the first dot as a plot's name, so the
  `let` failed and signoff voided the run. Fix: the names in double quotes. The names are the
  summing stage's MM1 and MM2 as nfet_01v8, so a change of either device's name or type fails
  the loop bench at VDD/2 until the deck follows it.
- **An `if` on the operating point's vector read false after the AC runs** (scratch deck). Once
  an AC run has made its own plot, the vectors of the op plot are out of reach, and `if` takes a
  missing vector as false without an error, so the noise step would never have run. Fix: the
  loop bench keeps the VDD/2 test in a control variable set right after the operating point.
- **EN falling had no transistor bench** once each code-shift entry became its own run from EN
  low. Fix: the -15 run (shift 2) goes on after its held-code window with EN low for 1 us and
  then 2.5 us with EN high (the 2 us wake-up limit and 0.5 us that OUT must stay in its band).
  It was the shortest of the three runs at tt, 180.0 CPU-s against 204.3 and 190.1 CPU-s for
  +15 and -10 (`signoff sim ... codeshift --at shift=N -j 1` each, tree of d965f98), so the
  slowest code-shift run grows least. With the pulse it is now the slowest, by about 10 to 20
  CPU-s at tt. Its code also sets all five code nets high, so every net has to fall. Each shift now stops at its own time (stop1 to stop3 in the
  generated file); with one stop time for all three, +15 and -10 would have run the 3.5 us too.

## Second cut: repairs, corners and the drawn input stage

The figures in this section come from `signoff sim` runs on the schematic at the three corners,
on the working tree of commits 358f1ba and 4b98c99, unless a line says extracted.

- **Class-AB bias starved at ss_cold.** MSN, the PMOS source of the NMOS diode stack, sat in
  triode (VDS - VDSAT -73 mV) because two nfet_01v8 VGS plus its VDSAT need about 1.79 V, and
  Iq fell to 50.5 uA. Fix: the whole NMOS loop (DN1, DN2, MFN, MNO and the summing stage's
  replica MFN2) in nfet_01v8_lvt. MSN now keeps 163 mV at ss_cold and Iq is 62.0 / 85.1 /
  105.1 uA at ss_cold / tt / ff_hot (oppoint bench). The disabled current at ff_hot did not move
  (0.993 uA).
- **The n-pair tail left saturation at IN+ 0.15 V** (-5 mV at tt, -30 mV at ff_hot), so the p-pair
  got 14.9 uA against 16.7 uA. Cause: MSW carries the whole tail at the n-pair device's size, so
  its VGS is about 25 mV above the replica's, which VSW did not allow for. Fix: RW, the VSW
  replica's resistor, from L=54 to L=80 (VSW up about 50 mV). The tail now stays within 6.9% over
  the three inputs (row input_stage_tail), and the handover stays under 0.65 V at ss_cold.
- **p-pair gm 34% under the n-pair's.** The drawn block's bench gave 133 to 152 uS at IN 0.15 V
  against 182 to 250 uS at VDD/2, because the short-L pfet pair runs at a gm/Id of about 17/V at
  8 uA, not in weak inversion. Fix: the PMOS mirror that feeds it is 1:1.4 (MPM1 W=7 against MPM2
  W=10), so the p-pair gets about 22 uA and 169 to 213 uS (row input_stage_gm, 160 uS).
- **A larger top load starved the cascodes at ff_hot** (first attempt at the loop gain). With
  the loads doubled to 52 squares, the gain rose 4.3 dB at ss_cold but MC1 kept only 4.6 mV of
  VDS - VDSAT at ff_hot VDD/2 and went into triode (-73 mV) at IN+ 0.15 V, and the gain at ff_hot
  VDD/2 fell from 56.8 to 46.9 dB. Cause: the lvt MPO needs only 0.3 to 0.4 V of VSG at ff_hot, so
  GP sits within 0.4 V of VDD and leaves the load and the cascode about 0.3 V between them. The
  load went back to 26 squares, drawn at W=2.85 (L=74).
- **A wider MPO traded one end for the other** (second attempt). MPO at W=72 with its diode stack
  scaled gained 1 to 2 dB at VDD-0.15 V but lost 6.7 dB at ff_hot IN+ 0.15 V, for the same reason
  as above. Not kept.
- **Longer cascodes cost phase** (third attempt, kept). MC1/MC2 and their replica at W=160 L=2
  raise the gain 5 to 6.5 dB everywhere and quarter the cascodes' offset variance, but their
  capacitance at XP1/XP2 took the phase margin at ff_hot VDD/2 to 55.6 deg. The zero-nulling
  resistors RZP/RZN from L=50 to L=70 bring it back to 60.4 deg (L=90 overshot at ss_cold, 57.7
  deg with the UGB pushed to 14 MHz).
- **A larger summing mirror costs the mirror pole.** MM1/MM2 at W=28 L=5.6 (twice the area, the
  same W/L) took the phase margin at ff_hot VDD/2 to 54.4 deg, so the mirror stays at W=20 L=4
  and is now the largest offset term.
- **Loop gain against the architecture's targets** (80 dB at VDD/2, 55 dB at 0.15 V from a
  rail), extracted input stage, after the repairs:

  | corner | IN+ 0.15 V | VDD/2 | VDD-0.15 V |
  |---|---|---|---|
  | tt | 69.7 dB | 69.3 dB | 51.6 dB |
  | ss_cold | 75.1 dB | 71.2 dB | 57.6 dB |
  | ff_hot | 55.2 dB | 62.4 dB | 45.4 dB |

  The first cut gave 63.2 dB at tt VDD/2, 45.0 dB at tt VDD-0.15 V and 38.8 dB at ff_hot
  VDD-0.15 V. Neither target is met. What remains is set by the lvt cascode's gm ro (about 55 at
  L=1, about 110 at L=2) and by MPO in triode at VDD-0.15 V under the 10 kohm load; reaching
  80 dB needs gain-boosted cascodes, which were not tried. The stretch rows dc_loop_gain_mid and
  dc_loop_gain_ends print it.

- **The start-up bench pushed OUT 0.30 to 0.54 V above VDD during the ramp** and fed the bias
  before the chip had a supply. Cause: a fixed VDD/2 reference for the load and an ideal 10 uA
  source. Fix: a power-up fixture (bench_fixture_powerup) with the load's reference at half of
  VDD and IBIAS fed through a PMOS mirror on the ramping bench supply. OUT now stays at or below
  VDD at every corner (row startup_over_vdd); the old bench gave 415, 538 and 302 mV at tt,
  ss_cold and ff_hot.
- **The follower sweep stopped 5 mV short of 0.15 V and VDD-0.15 V** at 1.71 and 1.89 V. Cause:
  10 mV steps from VDD/2, and a computed step reaches `dc` as a six-digit string, which misses
  the end. First fix: whole-number step counters driving a B source. That made the sweep far
  slower (below), so the input now ramps to both ends as a PWL source, which meets them exactly.
- **ngspice ran without the kit's ngbehavior=hsa outside signoff.** Signoff hands its settings to
  a command bench through SPICE_USERINIT_DIR; a deck run by hand had none. Fix: run_batch and
  NgPipe ask the session and fail unless it answers hsa; write_kit_spiceinit brings the kit's
  own spinit.
- **The first codeshift run had the feedback gate open in every window** (OUT railed, no code
  took). Cause: swapped gate levels in the pattern generator. Fix: the gate's level is 1 when
  closed, and a test checks EN, the gate and the IN- driver in every window.
- **A shifted code missed with the trapezoidal rule.** The tester's 20 to 33 uV between IN- and
  OUT (open point tester_vdiff) is trapezoidal ringing on IN-, not a DC current: V(IN-) - V(OUT)
  changes sign at each 20 ns step and its mean is under 2 nV (scratch replica of a tester pass
  at tt). In the same replica a shifted +1 did not take with trap and took with gear, and the
  codeshift bench's -10 entry at ff_hot missed. Fix: `.option method=gear` in the tester and
  codeshift decks.
- **The follower's DC sweep took over 30 minutes a corner** in the CI run of d46b459 on the
  extracted core (about 125 fallbacks to gmin stepping in 150 points, each a full operating
  point). Newton from the previous point fails in the pairs' handover (0.7 to 0.9 V at tt) with
  any step from 1 to 100 mV, and with itl2 up to 5000, gmin 1e-9, rshunt, looser tolerances,
  KLU or other pivot limits; driving IN+ through a B or E source adds failures over the whole
  range. Cause not found. Fix: the input ramps at about 1 mV/us from VDD/2 to 0.15 V, up to
  VDD-0.15 V and back (gear, 1 us steps), and the error is read over the whole ramp, each level
  passed in both directions. The three corners now take 1 min together. Against the last DC
  sweep (same circuit, same corners) the ramp reads 25, 19 and 34 uV higher at tt, ss_cold and
  ff_hot (0.706, 0.465 and 1.731 mV), which is the ramp lag.
- **With the trapezoidal rule the ramp's error wandered by +-0.5 mV** between 1 us steps
  (ringing, the same as the tester's IN- reading). Fix: method=gear in the follower deck.
- **The float bench's all-high start stopped at 50 ps at ff_hot** (time step too small) once the
  core was extracted. Raising chgtol from 1e-14 to 1e-12 C lets it run; the largest difference
  between the two starts is 0.28 mV at ff_hot (limit 10 mV).
- **CI took 35.4 min** (run of b40b7cc): the code-shift bench (three entries in one 28 us
  transient, about 14 min a corner under load) was queued last, and the ten-seed trim rows at
  ss_cold and ff_hot cost about 30 CPU-minutes. Fix: each code is now its own run (shift 1 to 3),
  its rows come first among the project's rows, and the corner trim runs by `make trim-corners`
  (studies/trim_corners.toml). Each entry now starts from EN low at t = 0, so this bench no
  longer shows EN low clearing a held code. No transistor bench shows it now: the tester bench
  simulates each pass afresh from the EN-low state. The controller's RTL bench drives rst_n
  low against its reference model, which clears the held state. The -15 run has since shown
  it again with an EN-low pulse after its hold (Benches, above).
- **CI still ran over 30 minutes after the code-shift split** (the run of e7d8b99 was cut off at
  22 min with the code-shift runs just started, each run 25 to 60% slower than in the run
  before). The wake-up runs held 2 us of EN low and 10 us after EN, and the lockout run waited
  5 us after EN before the tester's keys, though OUT settles within 0.64 us at every corner.
  Fix: EN rises at 0.5 us and the wake-up run ends at 5.5 us; the lockout gate opens at 3 us
  (EN plus the 2 us wake-up limit) and the run ends at 9 us. At tt, IN+ 0.2 V, the three wake-up
  times are the same to nine digits as the 12 us run's, and OUT's mean 4 to 5 us after EN equals
  that of 9 to 10 us after EN to 0.1 uV (scratch copy of the run folder); run side by side, the
  short run took 94 s and the 12 us run 167 s. The CI run of 40cad77 then took 19.8 min (the spec rows 1096 s). Lockout at tt and ff_hot: no code change, 109 and 116 s.
- **make trim-corners** (the tree of the commit that moved it out of CI, extracted core, 6 min
  16 s on 8 cores): every
  seed within 250 uV, worst 131.0 uV at ss_cold and 134.5 uV at ff_hot (seed 2); untrimmed
  sigma of the ten seeds 955 uV at ss_cold and 1032 uV at ff_hot; drift up to 5.27 uV/C.

- **The code-shift rows had no value for the -10 entry** in the CI run of 0559999 (22.6 min,
  SIGNOFF FAIL): the post script compared the deck's shift number exactly with 3, and ngspice
  wrote it as 3.0000000000000004. The runs themselves were right: read again with the mended
  script they give code -10 held with no error and steps of 277.54, 249.56 and 313.84 uV at
  tt, ss_cold and ff_hot. Fix: the number is rounded and must lie within 1e-6 of 1, 2 or 3
  (a test with the value ngspice wrote).
- **Two rows missed at the crossings** (`make crossings`, run of eb58c1b, extracted core,
  doc/crossings.md; 14 min on 8 cores). At ss, 1.71 V, -40 C with resistors and capacitors low
  the phase margin is 52.3 deg at VDD/2 and 53.3 deg at 0.65 V (63.0 deg at ss_cold). With the
  resistors low the nulling zero moves up (smaller RZP/RZN) and the first stage's Gm falls (the
  smaller loads take more of the signal current; UGB 10.0 against 11.1 MHz); this reading has
  not been traced further. A sweep of RZP/RZN (L=50, 60, 90, 110 at W=2; loop bench at six
  corners) gave no length that holds both this crossing and ss_cold (as the loop-gain work
  found at L=90): L=90 lifts the crossing to 55.0 deg at 0.65 V but drops ss_cold at IN+ 0.15 V
  to 48.6 deg, L=60 drops the crossing to 50.1 deg. L=70 kept; open. At fs, 1.71 V, 85 C the
  follower error is 4.42 mV, with 44 dB of loop gain at both ends (the shortfall of the
  loop-gain attempts above), and the start-up run fails its own check (OUT ends at 0.1966 V for
  0.2 V). Both stand in signoff/pending.

## Drawn blocks

- **Magic's metal-3 minimum-area rule (met3.6) failed** on input-stage verticals that carry a
  single via (NB, ENB). Fix: each vertical runs 1 um past its lowest via, where its port label
  sits.
- **The input stage's loads are two series segments of L=37 each.** Each segment adds a contact
  head (about 115 ohm in the kit's model), so the extracted load is about 1.7% above the
  schematic's single L=74 resistor. LVS passes, since resistor bodies are not compared.
- **With the input stage drawn, a schematic-only planted fault was simulated away.** The EN-low
  pull-down fault now edits the schematic and the layout script alike, so LVS still matches.
- **Vias drawn at cut size failed Magic's rules** (748 via1 and 76 via2 too narrow in the DAC).
  Magic's via1 and via2 include their 0.055 um enclosure, so they are 0.26 and 0.28 um wide. Fix:
  vias drawn at those sizes.
- **licon and mcon slivers at the DAC ring's corners,** where the side strips' contacts ran into
  the top and bottom strips'. Fix: the side contacts stop 0.6 um short.
- **The DAC's core columns were not symmetric about the centre column.** Gaps of 0.3 um between
  drains and 1 um at the tapped sources put the outer columns 0.7 um off and moved group
  centroids by up to 0.35 um. Fix: every gap 1 um with a tap.
- **D0..D3 carried 36 to 39 fF of wiring,** mostly coupling between buses at minimum spacing.
  Fix: buses 1 um apart and only in the columns that use them (D0 now 6.7 fF). The wake-up at
  codes of +15 and -15 at tt gained only 0.02 us from it. The rest of the slowdown against the
  schematic (0.478 against 0.338 us at VDD/2) is the IDAC line's 133 fF, which is 26 mV low
  when the start-up boost ends and closes the gap with a tail of about 0.25 us. It stays inside
  the 1.0 us budget at tt and does not appear at ss_cold. Open: a longer boost in bias or less
  wiring on IDAC.
- **The untrimmed sigma on the extracted DAC read 547 uV against 778 uV on the schematic** (tt,
  40 seeds), with no devices merged. Cause: the extracted netlist's dummies and its other device
  order shift ngspice's random draws for every block instanced after the DAC, so the two runs
  were different samples. Fix: the drawn blocks come last in the top. With the DAC after the
  output stage the two runs gave 803.443 and 803.445 uV, seed for seed (scratch copy with only
  the DAC drawn).

- **The untrimmed sigma of the 40 seeds rose 16.8 % from schematic to extracted core** (685.1 to
  800.4 uV at tt), over the issue's 15 % bound. The extracted input stage has each unit of the
  pairs and loads as its own instance (no m=), so its random draws differ from those of the
  schematic's single devices, while the other blocks keep theirs (the two runs correlate at
  0.73 seed for seed). 120 seeds on both netlists (signoff sim trim --samples 120, tt) give
  817.9 and 861.4 uV (+5.3 %), and the three sets of 40 seeds give +16.8, +18.6 and -17.4 %:
  sampling, not merged draws. The ratio of two such sigmas spreads by about 11.5 % (1 sigma),
  so a 15 % bound would fail about one correct netlist in five. The drawn core is now held to
  the offset terms instead, a deterministic comparison: every term of the extracted core lies
  within 5.2 % of the schematic's at three corners (see Offset contributions).

The input stage was redrawn after a review of its layout. Figures below come from the extracted
netlist of `signoff run signoff/input_stage.toml` and from `signoff sim ... --corner tt` runs of
the whole buffer, each on the first drawing (tree of d965f98) and on the redrawn one.

- **MPD1's gate failed the antenna rule.** Magic's antennacheck with the kit's rules gave a
  partial ratio of 572.8 against 400 on ENB's metal 2 at MPD1's 0.063 um2 gate, and EN_I reached
  318.9 at MPU1 and MPU2. Cause: ENB and EN_I ran on metal-2 tracks of about 49 and 55 um from
  their devices to verticals at the side of the cell. Fix: in the redrawn cell ENB, NB and EN_I
  leave from short stubs just beside the tail and mirror rings, so the tracks are about 12 and
  16 um long. A scratch run with the metal limits lowered to 20 gave 150 for ENB and 95 for
  EN_I on metal 2 (scaled to the limit of 400), and no gate of the trim DAC reached 20.
  signoff's DRC runs no antenna rules, so `make layout` now runs the check on both drawn blocks.
- **Magic reported the violation only as feedback.** In batch, this Magic (8.3.629) printed
  "Running antenna checks" and "antennacheck finished" and nothing between them, while it left
  12 feedback areas. The plane, ratio and gate of a violation are printed only after
  `antennacheck debug`. Fix: the check turns debug on and prints its own device and feedback
  counts, and make fails on a violation line, a non-zero count or a log without them.
- **The loads' centroids lay 4.25 um apart.** They were drawn D A B A B D, so a gradient along x
  did not cancel. Fix: D A B B A D. RL1's series link then spans three pitches and RL2's one, so
  RL1's link is drawn three times as wide to keep the same squares of metal 2.
- **INN coupled 18.2 fF to VSW against INP's 9.5 fF.** INP, INN and VSW ran in the same order
  above both n-pair rows, so INN's track lay beside VSW's twice. Fix: INP and INN swap places
  between the rows. Now 14.20 and 14.09 fF.
- **The cell was 96.4 x 160.2 um (15,438 um2), 64 % of it empty.** The p-pair, the loads and the
  tail with its mirror were stacked, and each ran its tracks across the n-pair's full width to
  verticals at the cell's sides. Fix: the three stand side by side above the n-pair, and every
  net drops straight onto the n-pair's tracks from its own block. Now 77.1 x 83.5 um (6,433
  um2, 58 % less), set by the n-pair's width and the height of the n-pair and the p-pair.
- **XP1 and XP2 first came down over different devices.** With the loads' outputs taken straight
  from their pads, XP1's vertical ran over the A and B units and XP2's over the MSW units, which
  put 0.66 fF between INP-XP1 and INN-XP2 (13.99 against 13.33 fF). Fix: both outputs jog 2.1 um
  to verticals mirrored about the centre of the left MSW units. Left: INN-XP2 13.34 against
  INP-XP1 13.16 fF, and INP-XP2 1.80 against INN-XP1 1.58 fF, so XP2 couples about 0.2 fF more
  to both inputs. The first drawing had 0.06 and 0.09 fF there. Moving the verticals 2 um
  further from the neighbouring units took off only 0.05 fF, and the rest was not traced.

The redraw cut the cell's wiring from 700.3 to 603.9 fF and left the block bench's figures
unchanged to the last printed digit (a DC bench, and the devices are the same). On the whole
buffer at tt (`signoff sim signoff/sika_rail.toml trim_step` and `loop`, extracted core) the
trim step reads 276.41 to 281.93 uV before and 276.41 to 281.92 uV after (mean 277.66 uV on
both). The phase margin at VDD/2 reads 63.07 and 63.09 deg, the UGB 9.054 MHz on both, and at
IN+ 0.65 V (the pairs' handover) 62.41 and 62.35 deg.

## Model

- **The first wake-up model missed at IN+ = 0.2 V** by 11.3 % at tt, 19.4 % at ss_cold and
  22.9 % at ff_hot with code +15 (model bench at the three corners, working tree of
  2026-12-25, extracted core; limit 15 %). It took the loop as two poles through the loop
  bench's UGB and phase margin. Cause: at 0.2 V the return ratio carries a pole-zero doublet.
  Below about 5 MHz |T| is 1.5 times lower than the two-pole fit through the crossover (an
  integrator of 10.7 against 16.1 MHz at tt), so after the slew to 0.2 V OUT closes its last
  millivolts with about 1/wz (some 30 ns) and not with the crossover. At ff_hot this slow tail
  and the DAC line's tail have opposite signs at code +15 and cancel, which is why +15 wakes
  first there. A second slip made it worse: the n-pair's tail at 0.2 V ends near zero, and the
  model took that final value as the slew current before the p-pair turns on. Fix: the loop
  is fitted to the loop bench's return ratio (integrator, doublet and output pole, least
  squares of log T from f_c/30 to 3 f_c), and the n-pair slews OUT to its floor with its tail
  waveform from the VDD/2 run. The model then agrees within 6.4, 9.0 and 8.3 % at tt, ss_cold
  and ff_hot (largest of the six cases each).
- **A bias line is taken as settled within 2 % of its swing.** This one band was chosen by
  comparing the model with the transistors: at VDD/2 and code 0 the model's wake-up is the
  time of PCAS, the slowest line, 0.272, 0.305 and 0.244 us against 0.288, 0.308 and 0.225 us
  (tt, ss_cold, ff_hot). A band of 1 % gives PCAS 0.308, 0.343 and 0.276 us (up to +23 %), a
  band of 5 % 0.215, 0.248 and 0.191 us (down to -25 %).
- **The noise analysis at ff_hot fell back to a transient operating point** and read
  860 uV/rtHz at 10 kHz. The noise analysis solves its own operating point after the seeded
  one, and Newton's first try fails there. Fix: rshunt = 1e12 for the noise run only, so gmin
  stepping converges (78 nV/rtHz at 10 kHz); an operating point after it must lie within 1 mV
  of the seeding transient's end, and the model bench fails on any transient fallback.
- **The DAC line is slower than its budget.** With code +15 at VDD/2 the DAC's share of the
  offset is within 1 mV after 0.45, 0.35 and 0.60 us at tt, ss_cold and ff_hot (dac_line
  bench), against the plan's 0.3 us for the line; the IDAC line's wiring closes its last
  millivolts with a slow tail (see Drawn blocks). The whole wake-up stays at 0.64 us worst
  against the 1.5 us worst-corner target, and slew and settling take under 0.2 us of their
  0.8 us, so the line's share moves to 0.7 us, which the project's dac_line row holds.
- **The planted cut of the start-up path could not trip an op_diff_mv row.** The bias has no
  self-biased loop (every current copies IBIAS), and its only start-up path is the pre-charge
  MIB/MIS of the DAC line while RDY is low. Cut, the line charges from MID's 1 uA in about
  1.8 us (dac_line block runs: 1.76 to 1.77 us at the three corners), well inside the 8 us
  seeding transients, so every operating point still agrees with its transient. The cut is
  planted as bias_precharge_cut (a mistyped drain label) and the dac_line row catches it. The
  model bench at tt on a copy with the cut (2026-12-25, tree of c84c614) moves the model's
  line_us from 0.457 to 1.77 us, and its wake-up at codes +15 and -15 to 1.745 to 1.781 us
  against the transistors' 1.753 to 1.786 us (within 0.5 %). Those stay under the wake-up
  row's 2 us at tt, so the wakeup row alone would not catch the cut there.

## Tester procedure

- **The tester procedure stopped 14 to 37 % of the parts on the buffer's own noise.** The
  procedure read each Vos as the mean of V(OUT) - V(IN+) over 1 us and stopped a part without
  a decision when its Vos(0) readings differed by more than 50 uV. The tester bench runs in
  transient, where ngspice's devices are silent, so its readings agreed to microvolts, and
  make yield drew no reading noise. The new row trim_yield_noise (model bench, 20,000 parts
  with readings drawn from the .noise output density at the corner, an estimate) read 0.788,
  0.864 and 0.629 at tt, ss_cold and ff_hot, with 21.2, 13.6 and 37.0 % of the parts stopped
  (signoff sim of the model bench at the three corners, tree of a06053d, extracted core). Cause:
  one 1 us reading carries 28.5, 23.1 and 34.9 uV rms, and the Vos(0) readings of the first two
  passes differ by 36.2, 28.6 and 45.1 uV rms, the size of the band. The window and band had
  been set on a bench that repeats one noiseless part. Choices compared on the model, 20,000
  parts a corner (model/sika.py on the noise records of a model bench run of the same circuit
  at the three corners; the worst corner, ff_hot, unless named):

  | window, band | within 250 uV | no decision | largest trimmed offset |
  |---|---|---|---|
  | 1 us, 50 uV | 62.9 % | 37.0 % | 299.4 uV |
  | 1 us, 150 uV | 99.69 % | 0.20 % | 302.7 uV |
  | 2 us, 100 uV | 99.37 % | 0.63 % | 255.6 uV |
  | 5 us, 100 uV | 99.98 % | 0.03 % | 236.1 uV |
  | 10 us, 50 uV | 97.92 % | 2.08 % | 231.2 uV |
  | 10 us, 100 uV | 100 % (every corner) | none | 212.2 uV (202.8 at tt, 182.0 at ss_cold) |

  A wider band alone leaves the code decisions noisy (parts above 250 uV), and a longer window
  alone leaves the band at under three sigma at ff_hot. Fix: 10 us windows and a 100 uV band,
  in the procedure's code, the tester bench's timing and the datasheet. The row then reads 1.0
  at each corner, no part without a decision, worst trimmed offset 202.8, 182.0 and 212.2 uV
  (signoff sim of the model bench at the three corners on the mended tree, extracted core).
  One reading carries 16.0, 13.9 and 18.7 uV rms and two Vos(0) readings differ by 15.9, 13.4
  and 19.0 uV rms, so the band is 5.3 sigma at ff_hot. A pass grows by 9 us a window (a part
  takes 51 to 86 us without repeats). The tester bench still trims every seed (worst 112.5 uV
  at ss_cold, signoff sim of the tester bench at the three corners on the mended tree); its
  ss_cold seed 2 now takes a third pass (Vos(-4) reads 132.2 uV over 10 us against 119.0 uV
  over 1 us, above half its step of 241 uV), for the reason below.
- **At ss_cold V(OUT) - V(IN+) still moves by 25 to 45 uV for about 10 us after EN rises**
  (tester bench, seed 1: 1097.9 uV at 6 us, 1125.2 uV from 11 us on), and V(IN-) - V(OUT) reads
  up to 51 uV at 3 us and 34.8 uV at the first window's start, against the procedure's 50 uV
  driver bound. Cause: the p-pair's common source CSP, held at VSS with EN low, is off at
  IN+ = VDD/2 and rises from 0.06 to 1.55 V over about 9 us on small currents; the p-pair's
  gate capacitance couples that ramp into IN- (about 40 nA through the feedback gate) and IN+.
  The ramp ends abruptly when CSP reaches its level, and the figures do not move with a 5 ns
  largest step or tighter tolerances (scratch copies of the pass's deck). The 10 us window now
  reads Vos(0) 7 uV below its final value at ss_cold, where the 1 us window read 25 uV below
  it. Not mended: a longer wait after EN or an EN-high level for CSP would remove it; an open
  point of the review table.

## Offset contributions (design review DR-10)

The offset study (`make offset-terms`, benches/offset_terms.py) runs on the schematic and on the
extracted core. Each matched device is found in the netlist by its model and nets, so the
sixteen extracted units of MN1 (and not the dummies beside them) are moved together. Every
unit's VT is moved by 1 mV, and every load segment's resistor body by 0.1 % (its contact head
apart, since the kit gives each its own mismatch). The change of Vos = V(OUT) - V(IN+) comes
from an operating point, and the device's part is that sensitivity times the kit's sigma for
the whole device (coefficient / sqrt(W L) of all its units), which is the same on both
netlists. A group's term is the root sum of squares of its devices' parts, and the terms add as
squares. A study that finds no unit of a device fails.

We read each group where it carries signal current. The n-pair and the summing stage are read
at IN+ = VDD/2 and code 0. The p-pair has no tail there, so it is read at IN+ = 0.2 V, where it
carries the whole tail and the n-pair is off. The DAC, its 16 reference units and its four
bit groups, is read at codes +15 and -15, since at code 0 every unit is switched to VDD. The
three that are off by construction are printed and not compared: the p-pair at VDD/2 (0.6 to
8 uV), the n-pair at 0.2 V (below 0.1 uV) and the DAC at code 0 (below 0.001 uV). Every compared
term of the extracted core must lie within 10 % of the schematic's.

Run of make offset-terms on 3dd6e36 (2026-12-26, the third cut), each cell schematic /
extracted core, in uV:

| group | IN+, code | tt | ss_cold | ff_hot | extracted / schematic |
|---|---|---|---|---|---|
| n-pair | VDD/2, code 0 | 432 / 432 | 429 / 429 | 434 / 434 | 1.000 |
| summing mirror | VDD/2, code 0 | 611 / 603 | 574 / 568 | 671 / 660 | 0.983 to 0.990 |
| PMOS cascodes | VDD/2, code 0 | 362 / 356 | 295 / 291 | 455 / 446 | 0.980 to 0.986 |
| top loads | VDD/2, code 0 | 197 / 203 | 172 / 178 | 223 / 229 | 1.027 to 1.032 |
| floating sources P (MFP2, MFP) | VDD/2, code 0 | 10.2 / 10.0 | 7.4 / 7.4 | 22.1 / 21.4 | 0.970 to 0.989 |
| floating sources N (MFN2, MFN) | VDD/2, code 0 | 11.0 / 10.9 | 7.6 / 7.5 | 21.7 / 21.3 | 0.978 to 0.995 |
| mirror cascodes | VDD/2, code 0 | 9.7 / 9.4 | 9.4 / 9.2 | 11.0 / 10.6 | 0.967 to 0.977 |
| estimated sigma | VDD/2, code 0 | 855 / 848 | 793 / 789 | 946 / 936 | |
| p-pair | 0.2 V, code 0 | 1038 / 1038 | 1050 / 1050 | 1025 / 1025 | 1.000 |
| summing mirror | 0.2 V, code 0 | 766 / 763 | 769 / 766 | 712 / 708 | 0.995 to 0.996 |
| PMOS cascodes | 0.2 V, code 0 | 307 / 302 | 256 / 252 | 333 / 328 | 0.984 to 0.985 |
| top loads | 0.2 V, code 0 | 148 / 152 | 136 / 140 | 140 / 145 | 1.029 to 1.030 |
| floating sources P | 0.2 V, code 0 | 9.1 / 9.0 | 6.3 / 6.2 | 23.6 / 23.0 | 0.974 to 0.987 |
| floating sources N | 0.2 V, code 0 | 4.8 / 4.7 | 3.0 / 2.9 | 11.7 / 11.4 | 0.976 to 0.989 |
| mirror cascodes | 0.2 V, code 0 | 78.2 / 77.4 | 65.4 / 64.6 | 94.3 / 93.5 | 0.988 to 0.991 |
| estimated sigma | 0.2 V, code 0 | 1337 / 1334 | 1335 / 1333 | 1303 / 1300 | |
| trim DAC | VDD/2, code +15 | 17.4 / 17.4 | 17.4 / 17.5 | 17.9 / 17.8 | 0.996 to 1.003 |
| trim DAC | VDD/2, code -15 | 17.4 / 17.4 | 17.5 / 17.5 | 17.9 / 17.8 | 0.996 to 1.003 |

All 48 compared terms lie within 3.3 % (ratios 0.967 to 1.032), so the difference between the
two 40-seed sigmas of the trim bench comes from their different draws, not from the drawn core
(see Drawn blocks). The first run of this study (on ae41436, the second cut's output stage) gave
the same picture, within 5.2 %. Only the loads read higher on the extracted core, by 2.7 to
3.2 %. Each load is drawn as two segments, so it has two contact heads where the schematic's
single resistor has one, and the heads' part grows by about sqrt(2) (47 to 65 uV a load at tt,
VDD/2), while the bodies' part falls 2.4 % with the drawn loads' 1.7 % higher resistance. That
higher resistance also moves the summing stage's operating point a little, which gives the
slightly lower readings of the summing-stage terms. The floating sources fell from 35 and 16 uV
(second cut) to 10 and 11 uV at tt with the third cut's floating PMOS at W=24 L=1. The first run
of this study, on the schematic alone, moved only the resistor bodies and gave both floating
pairs one sigma; that is why its loads read 185 uV and its floating sources 39 uV at tt.

The summing mirror is the largest term at VDD/2 and the p-pair at 0.2 V. Note that the trim is
set at VDD/2, so the p-pair's 1.04 mV is not corrected by it, and the offset left at IN+ 0.2 V
after the trim is not part of any row. The systematic offset at VDD/2 and code 0 reads -142,
-91 and -336 uV on the schematic (-139, -89 and -325 uV extracted) at tt, ss_cold and ff_hot,
and the trim removes it together with the random part.

- **Every operating point at IN+ 0.2 V fell back to gmin stepping** (about 10 s each, 5 min a
  run) when it started from opseed's nodes alone. Fix: each input and code is seeded once, and
  its operating points start from opseed's nodes plus every node inside the blocks that hold
  the groups (about 1.2 s each). Every node of the buffer made each one about 2 s.
- **Two solutions of one point differed by 1.5 uV in Vos** (code +15, solved from code 0 and
  from its own nodes), with the p-pair's idle tail node 115 uV apart, within Newton's default
  reltol of 1e-3. That is a small term's whole move. Fix: reltol 1e-6 for the study's
  operating points; at 1e-8 every term is within 0.06 % of its value at 1e-6.

## Third cut: margins over the whole range

The figures in this section come from `signoff sim crossings/crossings.toml` runs of single
benches on the extracted core (the drawn input stage and trim DAC, the rest as schematics), on
working trees of this cut, unless a line says otherwise. The crossings configuration holds the
three sign-off corners and the nine crossings, so one run can mix them.

- **The 1.5 x class-AB stacks left MSP in triode at ss_cold.** With MSP W=9 and MSN W=6 (1.5 x
  the stack current, Iq about twice) and the floating PMOS MFP with its stack partner DP2 at
  W=8 L=1 for the leakage, VFP fell to 0.097 V and class_ab_margin read -3.6 mV. Cause: VFP is
  VDD less VSG(DP1) + VSG(DP2), which the translinear loop ties to VSG(MPO) + VSG(MFP) at the
  quiescent current, and the lvt PMOS at L=1 needs more VSG than at L=0.5. Fix: MFP, DP2 and
  the summing stage's replica MFP2 at W=24 L=1 (W=16 gave 38.5 mV), and DP1 with MPO at
  W=5 and W=60 (their ratio kept at 12). MSP keeps 79 mV at ss_cold.
- **Phase margin at ss_cold with IN+ 0.15 V fell to 56.4 deg** with the wide floating pair
  (VDD/2: 61.7 deg; the first cut read 67.5 deg there). Cause: the loop's return ratio at 0.15 V
  flattens from about 3 MHz (phase back to -73 deg at 10 MHz): the nulling zero 1/(RZ Cc), near
  9 MHz with the resistors high, is left uncancelled there, because MNO's current at OUT = 0.15 V
  raises the output pole to about 30 MHz, and the crossover moves out to 33 MHz into the cascode
  poles. A wider MNO made it worse (42.9 deg at W=90 with RZ L=70), a longer RZ far worse (40.7
  deg at L=80), a shorter one better (73.5 deg at L=60, but 57.4 deg at ss, 1.71 V, -40 C with
  R/C low). Fix: RZ at L=55 with the Miller caps at 25 x 25 um. The larger caps fit because
  MPO at W=60 leaves triode at VDD-0.15 V sooner, which lifted the UGB there (the lowest of all
  cases) from 4.19 to 4.66 MHz at fs, 1.71 V, 85 C before the caps grew.
- **MPO at W=72 starved the cascodes at fs, 1.71 V, 85 C** (MC1/MC2 35 mV of VDS - VDSAT at IN+
  0.15 V): a wider MPO needs less VSG at the same Iq, so GP sits higher. W=60 keeps 52.6 mV.
- **MNO stays within 50 mV of triode at IN+ 0.15 V** at fs_hot and ff_hot (stretch row
  mno_headroom). At OUT = 0.15 V it sinks the load's 70 uA and MPO's class-AB floor (about
  100 uA). Three attempts, with DN1 scaled each time: W=60 gave 9.7 and 6.9 mV (fs_hot, ff_hot),
  W=90 28.3 and 25.9 mV, W=120 40.4 and 38.3 mV (kept). A wider MNO also raises the output pole
  at 0.15 V, which the nulling zero then has to follow (above). Listed in signoff/pending.
- **The header HPO degenerated MPO by more than the 5 % of DR-16.** At W=240 L=0.5 its drop was
  7 mV at ss_cold and gm(MPO) x R read 0.063 there (0.054 at tt). At L=0.15 the disabled current
  rose to 8.2 uA at ff_hot. Fix: W=360 L=0.25 (0.024, 0.020 and 0.017 at ss_cold, tt and
  ff_hot; disabled current unchanged at 0.082 uA at ff_hot), with HPS at W=30 L=0.25.
- **Input noise: three attempts, none kept** (loop bench at VDD/2, .noise, an estimate). The
  summing mirror MM1/MM2 gives 91 to 94 % of the noise power; with the third cut the noise reads
  67.3, 58.4 and 78.8 nV/rtHz at 10 kHz at tt, ss_cold and ff_hot.
  1. MM1/MM2 at W=10 L=8 (same area, lower gm/Id): 36.2 nV/rtHz at ss_cold, but 56.7 deg of phase
     margin at ss, 1.71 V, -40 C, R/C low (the mirror pole falls), and the mirror 122 mV into
     triode at fs_hot (headroom row, input ends).
  2. MM1/MM2 at W=20 L=8 (twice the area): 36.4 nV/rtHz at ss_cold, 54.5 deg at that crossing,
     mirror headroom 3.6 mV at ff_hot.
  3. Source degeneration of MM1/MM2 with res_high_po (W=1, L=10, 15 and 20, about 3.3, 5 and
     6.5 kohm) and NCAS raised (MND at L=7 to 9): 44.5, 39.6 and 36.0 nV/rtHz at tt, phase margin
     held (59.3 to 60.4 deg at the crossing), but the mirror lost its headroom at the input ends
     (-57 to -164 mV at fs_hot and ff_hot) and its cascodes theirs to GN.
  The mirror's drain voltage is bounded by the p-pair's drains below and by GN, which sits one
  MNO VGS above VSS, above; a lower-noise mirror needs that range widened first. Listed in
  signoff/pending with the best figure of the kept circuit.
- **The summing mirror's cascodes go into triode when OUT is high.** With MMC1/MMC2 added to the
  mirror's headroom figure, it read -3.5 mV at ff_hot and 35 mV at fs_hot (scratch run), because
  GN falls with MNO nearly off. The headroom row holds MC1/MC2 and MM1/MM2, as the architecture's
  budget names them; the cascodes are a review point.

- **PSRR at VDD-0.15 V at the hot corners: three attempts, none kept.** The closed-loop PSRR
  reads 36.9 and 17.4 dB at 100 kHz and 1 MHz at ff_hot (36.1 to 37.9 and 16.6 to 18.1 dB at the
  hot crossings) against the 40 and 20 dB targets, and 42 dB or more at VDD/2 and 0.15 V. MPO is
  in triode there, so VDD reaches OUT through its channel, and at 1 MHz the loop has only the
  4.4 to 4.7 MHz of UGB to fight it. MPO at W=72 gave +0.6 dB (and starves the cascodes, above),
  the stacks at 1.25 x +0.2 dB, a smaller header (W=120 L=0.5) -0.7 dB (loop bench at ff_hot and
  ss_hot, VDD-0.15 V). Listed in signoff/pending.
- **no_float failed at ss_cold in the first CI run of this cut** (36.5 mV against 10 mV, node IB
  in the bias). IB joins the start-up path's MIB (off with PB at VDD) to MIS, whose gate RDY is
  low with EN low, so MIS is on, but a PMOS can pull IB no lower than its |VT| into the grounded
  IDAC line: IB was held only by subthreshold current, and the two starts of the float bench
  ended 0.56 and 0.52 V after 5 us. The first cut passed by a small margin of the same slow
  decay. Fix: MIB0, a minimum nfet_01v8 on ENB, holds IB at VSS with EN low (0.37, 0.21 and
  0.03 mV at tt, ss_cold and ff_hot; the dac_line row reads 0.39, 0.36 and 0.57 us).
- **The noise analysis at ff_hot fell back to a transient operating point** in the same run
  (710,000 nV/rtHz, and the model bench stopped on it). Its own operating point failed Newton,
  gmin stepping and source stepping, although a plain op at the same point converged before and
  after it; a preceding op did not help, nor did more iterations or steps. Fix: gmin 1e-10 for
  the noise run only, beside rshunt (78.7 nV/rtHz at ff_hot, the op after it 4 uV from the
  seeding transient).
- **The crossings run of the third cut** (`make crossings`, runs of 325d61b and of the final
  tree 3dd6e36, which adds MIB0 and the noise run's gmin and gives the same figures below, extracted core,
  doc/crossings.md) meets every binding row at all nine crossings: phase margin at least 61.7 deg
  (ss, 1.71 V, -40 C, R/C low, IN+ VDD-0.15 V; 62.4 deg at VDD/2, where the first cut read 52.3),
  UGB at least 4.45 MHz (fs, 1.71 V, 85 C, VDD-0.15 V), follower error at most 1.22 mV (fs,
  1.71 V, 85 C; 4.42 mV before), start-up ending at 0.1994 V there, supply current at most
  267 uA, disabled current at most 0.24 uA (2.33 uA before). The stretch rows of noise, PSRR at
  VDD-0.15 V and loop gain are missed there as at the corners. The first run took 16.5 min on 8 cores
  beside one model bench run, the second 21 min beside make offset-terms.

## Open budget points

- **Disabled current.** The first cut read 0.99 uA at ff_hot and 2.33 uA at fs, 1.71 V, 85 C,
  mostly lvt PMOS leakage. The third cut's header, floating PMOS at L=1 and bias inverters at
  L=0.5 bring it to 0.082 and 0.237 uA (supply bench).
