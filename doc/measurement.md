# Measurement code (sika_meas)

The Python package `sika_meas` (Python 3, numpy) turns simulator output into the benches'
figures. Every function raises on an input it cannot use, such as a missing, truncated or
garbled file, NaN, a window outside the record or a signal that has not settled, so a
measurement never quietly becomes a zero or a default. The command line
`python3 -m sika_meas.cli` exits with 1 on such an input and with 2 on bad arguments. Its
`settle`, `vos` and `mean` commands take `--scale` for the printed unit, `settle --expect V
--tolerance T` fails unless the final value lies within T of V (a dead buffer that settles at
VDD/2 is not a start), and `crossings` sums the crossings of several nodes.

The tests run with `python3 -m pytest -q`. The raw-file cases in tests/cases/ are written by
tests/cases/make_raw_cases.sh from raw_rc.sp, two RC steps with tau = 100 ns and an AC sweep
whose answers are known in closed form, and the tests derive the truncated, garbled and NaN
cases from them.

| function | measures | definition | used by |
|---|---|---|---|
| `raw.read_raw(path, plot=-1)` | one plot of an ngspice raw file, binary or ascii | dict of lower-cased vector name as ngspice writes it (`time`, `frequency`, `v-sweep`, `v(out)`, `i(vdd)`) to a numpy array; complex arrays for an AC plot, whose frequency is returned real; the last plot unless `plot` gives an index. Raises `RawError` for a missing or empty file, a header line that does not parse, a variable count unlike the header's, data shorter or longer than `No. Points` says, an unparsable value, NaN or infinity, a vector that is not there | trim, tester (command benches reading their transients); any bench post-processing a raw file |
| `settle.settle_time(t, v, t0, band, final=None, final_window=None)` | settling time | time from t0 until v last enters \|v - final\| <= band and stays there to the end of the record, the entry interpolated linearly between samples; 0 if v is in the band from t0 on. `final` defaults to the trapezoid mean over the last `final_window` seconds, by default 10% of t0..end. Raises `SettleError` if v is outside the band at the end, t0 outside the record, arrays unequal or with NaN | wakeup (wake_us: EN rising to OUT within 1 mV of final), model (the transistors' wake-up it is compared with) |
| `settle.last_entry_time(t, v, final, band, t_from=None)` | absolute time of the last entry into the band | as above, as a time rather than a duration | as settle_time |
| `offset.window_mean(t, v, t_start, t_stop)` | time average | (1 / (t_stop - t_start)) times the trapezoid integral of v over the window, v interpolated at its ends (uneven time steps weigh by time, not by count). Raises `OffsetError` if the window is empty, reversed, outside the record or holds fewer than 2 samples | trim_step, trim, tester |
| `offset.vos(t, vout, vinp, t_start, t_stop)` | offset Vos | window mean of V(OUT) - V(INP) in unity gain (architecture, section "Top") | trim (Vos(0), Vos(c), the trimmed offset of each seed), trim_step (Vos per code), tester |
| `trim.code_to_pins(c)`, `trim.pins_to_code(s, m3, m2, m1, m0)` | trim pins of a code and back | c = +M with S = 0, -M with S = 1, M = M3..M0; code 0 gives S = 0, and S = 1 with M = 0 reads as 0 | trim (code on the pins with lock high), wakeup (codes -15, 0, +15), pattern |
| `trim.first_code(vos0, s_nom)` | first code c1 | clamp(round(-Vos(0)/s_nom), -15, 15), and +1 where that is 0, so that the part's step can be measured | trim, tester |
| `trim.part_step(vos0, vos_c1, c1)` | the part's step per code | (Vos(c1) - Vos(0)) / c1; raises for c1 = 0 | trim, tester |
| `trim.second_code(c1, vos_c1, s)` | second code c2 | clamp(c1 + round(-Vos(c1)/s), -15, 15); 0 allowed | trim, tester |
| `trim.step_ok(s)` | step check | 200e-6 <= s <= 450e-6 V (positive: a positive code raises Vos) | trim, tester, trim_step |
| `trim.round_half_away(x)` | rounding used by the codes | nearest integer, halves away from zero (0.5 -> 1, -2.5 -> -3); Python's round() rounds halves to even and is not used | all code arithmetic |
| `pattern.shift_bits(code)` | the shifted bits | ENTER 0xB4E2, then S M3 M2 M1 M0, then EXIT 0x4B1D, MSB first: 37 bits | tester, lockout |
| `pattern.tester_pwl(bits, t0, period, vdd, t_edge, vin_idle)` | the tester's source waveforms | PWL lists for IN+ (clock) and IN- (data): IN+ falls from its idle level to 0 at t0; bit k occupies t0 + k P .. t0 + (k+1) P, clock low the first half, high the second; data changes with each falling edge, so it is stable P/2 - t_edge on either side of the rising (sampling) edge; after the last bit IN+ goes from vdd straight back to its idle level (no extra rising edge) and IN- too. Linear edges of t_edge; ValueError above 10 MHz (high and low under 40 ns) | tester, lockout |
| `pattern.decode_pwl(pwl_inp, pwl_inn, vdd, t_setup, t_hold)` | the bits the controller would read | IN- at each rising vdd/2 crossing of IN+, checked to stay within 10% of vdd of one rail from t_setup (20 ns) before to t_hold (20 ns) after; raises `PatternError` for data on the wrong edge | tests; tester (checking what it sends) |
| `events.count_crossings(t, v, level, t_from)` | crossings of a level | pairs of consecutive samples on opposite sides of the level after t_from (a sample on the level keeps the side before it). Raises `EventError` for unequal arrays, NaN, t_from outside the record | lockout (code_changes: crossings of VDD/2 by the code bits, normalised) |
| `events.final_difference(a, b, names)` | largest end-state difference | max over the named vectors of \|a[-1] - b[-1]\|, with the name; raises for a missing, empty, complex or NaN vector or an empty list | float (max_dev_mv between the all-low and all-high starts) |
| `ngpipe.NgPipe(workdir)` | an ngspice session driven command by command (`ngspice -p`) | each new session must answer hsa for ngbehavior, else `NgPipeError`; `run(*commands)` returns the output up to a marker and raises `NgPipeError` on an error line, a warning of an ignored netlist line, a missing vector or file, or a process that ends; `value(expr)` reads `print EXPR`; output limited by a line count | trim (one session a seed: the codes the procedure asks for as operating points), offset_terms (a session an input and a code) |
| `bench.run_batch(deck, workdir, log)`, `bench.check_settings(text)` | an ngspice batch run with the kit's settings | puts an `echo ngbehavior = $ngbehavior` first in the deck's .control section and fails with `BenchError` unless the session answers hsa, on a non-zero exit, or on an error line in the output | float, trim, tester |
| `bench.write_kit_spiceinit(folder)` | the kit's settings outside signoff | writes the kit's own spinit plus one thread as .spiceinit in a folder | tests/cases/make_raw_cases.sh |
| `trim.NOMINAL_STEP` | the datasheet's typical step, 278 uV | mean step of the trim_step bench at tt (schematic) | trim, tester (s_nom) |
| `offset_terms.read_cells(text)`, `offset_terms.instance_of(top, cell)`, `offset_terms.subckt_ports(text, cell)` | the subcircuit instances of a netlist | {cell: [Element(name, nets, model, params)]} of every X line inside a .subckt, names in lower case, continuation lines joined, quoted expressions kept out of the way; the one instance of a cell in the top. Raises `TermsError` for a .subckt without .ends, one inside another or defined twice, a stray continuation line, none or several instances | offset_terms |
| `offset_terms.find_mos(elements, Mos(label, cell, model, gate, channel))` | a MOSFET's units | every instance of the model whose gate is the net and whose drain and source are the two channel nets, either way round, so the schematic's MN1 and its sixteen extracted units (not the dummies) are found alike. Raises for no unit, m or mult not 1 (copies share one draw), w or l not a plain number, or units of different lengths | offset_terms |
| `offset_terms.find_resistor(elements, ports, Resistor(label, cell, family, ends))` | a resistor's segments | instances of the kit family (its fixed widths, such as _2p85, included) in series from one end net to the other through nets that are not ports and that nothing else touches; dummies with both ends on one net are not on such a path. Raises for no path or segments of different widths | offset_terms |
| `offset_terms.mos_sigma`, `body_sigma`, `head_sigma`, `term` | a device's sigma and a group's term | the kit's coefficient over sqrt(sum W L) for a MOSFET's units, over sqrt(W sum L) for resistor bodies in series, over sqrt(n W) for the n contact heads of n segments; a term is sqrt(sum (sensitivity x sigma)^2) over the group's parts. Raises for no parts, a sigma not above zero, NaN | offset_terms |
| `offset_terms.read_terms(path)`, `offset_terms.compare(runs, compared, shown, tolerance)` | two netlists' terms side by side | a terms file is one `name = number` a line, each name once, numbers finite; compare gives a row for each figure and corner with extracted / schematic, judged within 1 +- tolerance for the compared figures, and lists as failures a compared figure outside it, one that is zero on the schematic, and any figure missing on either netlist | offset_terms compare (make offset-terms) |
| `tester.TesterProcedure(s_nom)`, `tester.run_procedure(measure_fn, s_nom)` | the tester procedure's decisions | architecture, section "Tester procedure": see below | tester |
| `tester.pass_timing(code, nbits=None, t_win=T_WIN)` | the instants of one pass | from the start of the pass's EN-low time: EN rises at 1 us, the Vos(0) window of t_win (10 us) starts 5 us later; for a code, the gate opens at the window's end, IN- is driven 50 ns later and the 37 bits start 50 ns after that, IN- is released 50 ns after the last bit's edge and the gate closed 50 ns later, and the Vos(code) window starts 5 us after that; `end` is the last window's end. ValueError for a code outside -15..15 or a window that is not positive | tester, the model's noisy readings |

## The code-shift bench's figures

The code-shift bench's post script (benches/codeshift.py measure) reads the run's record and
prints four figures. It uses `offset.vos`, `offset.window_mean` and `settle.settle_time` from
above, and fails in the same way on a missing vector, a record that ends early, a code net on
neither rail where a level is read, or EN that does not fall and rise again.

| figure | definition |
|---|---|
| code_errors | one for each of: the code nets C4..C0 not at 0 at the end of the code-0 window, not at the code at the end of the held-code window, and, for the run with the EN-low pulse, not at 0 at the end of the record. A net is read as 1 above 0.7 VDD and as 0 below 0.3 VDD |
| step_uv | (Vos(code) - Vos(0)) / code, each Vos the window mean of V(OUT) - V(IN+) over 0.5 us |
| en_clear_ns | the run with the EN-low pulse only: from EN falling through VDD/2 at the pin until every code net is below 0.3 VDD for the rest of the EN-low time, each net's last crossing interpolated linearly. A net still at or above 0.3 VDD when EN rises fails the run |
| en_return_us | the same run: from EN rising through VDD/2 at the pin until OUT enters and stays within 1 mV of its own code-0 value, the mean of V(OUT) over the code-0 window before the entry (`settle_time` with that value as final). OUT outside the band at the end of the record fails the run |

The record carries 2.5 us after EN rises, so an entry at the 2 us wake-up limit is still
followed by 0.5 us in the band.

## The tester procedure as coded

Each pass starts from EN low. `next_action()` gives `measure0` (EN low, EN high
with the gate closed, 5 us, Vos(0) over 10 us), `shift` with a code (the same,
then the shift and Vos(code)), `accept` or `reject`; `record(vos0, vos_code, vdiff)`
takes the pass's readings, vdiff being the largest |V(IN-) - V(OUT)| in its
measurement windows. `run_procedure(measure_fn, s_nom)` drives it with
`measure_fn(code) -> (vos0, vos_code, vdiff)` and returns the final code,
|Vos(final code)|, the part's step, the retries and every pass. The tester bench prints
them as trimmed_uv (for a rejected part the last |Vos| measured, with rejected = 1, so the
row fails), vos_untrimmed_uv, final_code, part_step_uv, passes, retries, rejected and
cpu_min, the ngspice CPU time of the whole procedure.

1. Vos(0); reject if |Vos(0)| > 15.5 s_nom. The nominal step (the datasheet's
   typical step at 27 C) is used because the part's own step is not known yet.
2. Shift c1 = first_code(Vos(0), s_nom); s = part_step from this pass's Vos(0)
   and Vos(c1). s outside 200 to 450 uV (a code that did not take, an aborted
   shift, a wrong sign) is retried. Then reject if |Vos(0)| > 15.5 s (the
   part's own range); accept c1 if |Vos(c1)| <= s/2.
3. c2 = second_code(c1, Vos(c1), s): shift it and check its step the same way,
   then accept c2; if c2 = 0, a measure0 pass gives the final Vos(0).

A pass whose vdiff exceeds 50 uV is discarded and retried (a driver left on
IN-): with the gate closed and IN- released the gate carries only leakage (nV
across at most 2 kohm), a driver left on IN- shows tens to hundreds of mV, and
the bound is a quarter of the smallest step since vdiff enters Vos almost
one for one. Two retries are allowed over the whole procedure; the next failed
pass rejects the part. All valid Vos(0) readings of a part must agree within
100 uV, else `ReproducibilityError` is raised: the bench would be measuring a
different part. The band lies more than five times above the spread that the
buffer's noise gives two readings over 10 us windows (datasheet, section
"Computing the code").
