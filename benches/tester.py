#!/usr/bin/env python3
"""tester: the production tester's trim procedure on the whole buffer (command bench)."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.bench import kit_include, ngspice_failed, run_batch  # noqa: E402,F401
from sika_meas.common import MeasureError  # noqa: E402
from sika_meas.offset import vos as window_vos  # noqa: E402
from sika_meas.pattern import decode_pwl, shift_bits, tester_pwl  # noqa: E402
from sika_meas.raw import read_raw  # noqa: E402
from sika_meas.tester import (PERIOD, T_EDGE, T_EN, T_GUARD, T_WAIT, T_WIN,  # noqa: E402,F401
                               pass_timing, run_procedure)
from sika_meas.trim import NOMINAL_STEP  # noqa: E402
from sika_meas.trim import pins_to_code  # noqa: E402

S_NOM = NOMINAL_STEP  # the datasheet's typical step (sika_meas.trim)

T_EDGE_EN = 5e-9     # EN, gate and IN- switch control edges
T_TAIL = 10e-9       # record past the last window's end
T_MAX = 20e-9        # largest time step (the same in every pass)

# The controller's code nets (read for the log only; the tester sees just the pins).
CODE_NETS = ("c4", "c3", "c2", "c1", "c0")
PREFIX = "xb.xdut"


class BenchError(Exception):
    """A pass could not be simulated or measured."""


def stop_time(tm):
    """The end of a pass's record."""
    return tm.end + T_TAIL


def _pwl(points):
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in points)


def _step(level0, level1, t):
    """PWL of a control that sits at level0 and moves to level1 at t (T_EDGE_EN ramp)."""
    return [(0.0, level0), (t, level0), (t + T_EDGE_EN, level1)]


def pass_sources(code, vdd):
    """PWL texts of the deck's six sources for one pass: (inp, en, fbon, fbonb, inn, drv)."""
    tm = pass_timing(code)
    mid = vdd / 2
    en = _pwl(_step(0.0, vdd, T_EN))
    if code == 0:
        const = lambda v: _pwl([(0.0, v), (stop_time(tm), v)])  # noqa: E731
        return const(mid), en, const(vdd), const(0.0), const(mid), const(0.0)
    bits = shift_bits(code)
    inp, inn = tester_pwl(bits, tm.t0, PERIOD, vdd, T_EDGE, mid)
    if decode_pwl(inp, inn, vdd) != bits:
        raise BenchError(f"the pattern for code {code} does not decode to its own bits")
    fbon = _step(vdd, 0.0, tm.t_open) + [(tm.t_close, 0.0), (tm.t_close + T_EDGE_EN, vdd)]
    fbonb = _step(0.0, vdd, tm.t_open) + [(tm.t_close, vdd), (tm.t_close + T_EDGE_EN, 0.0)]
    drv = _step(0.0, vdd, tm.t_drive) + [(tm.t_release, vdd), (tm.t_release + T_EDGE_EN, 0.0)]
    return inp, en, _pwl(fbon), _pwl(fbonb), inn, _pwl(drv)


# Every pass's deck has the same elements in the same order (only PWL points and the stop time
# differ), so with mismatch on every pass of a sample draws the same part; run_procedure raises
# ReproducibilityError if two Vos(0) readings of the part differ by more than 50 uV.
def deck_text(code, vdd, header, netlist, kit, raw):
    """The ngspice deck of one pass. Same elements, same order, for every code."""
    tm = pass_timing(code)
    inp, en, fbon, fbonb, inn, drv = pass_sources(code, vdd)
    kind = "measure0" if code == 0 else f"shift {code}"
    saves = " ".join(["v(o)", f"v({PREFIX.split('.')[0]}.inp)", "v(n)"]
                     + [f"v({PREFIX}.{n})" for n in CODE_NETS])
    return f"""tester pass: {kind}
.include {header}
.include {netlist}
{kit}.include {ROOT}/src/sika_rail.spice
.include {ROOT}/build/tm_ctrl/tm_ctrl.spice
.include {ROOT}/benches/fixture.sp
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vinp  INP_S 0 pwl({inp})
ven   EN_S 0 pwl({en})
vfon  FBON 0 pwl({fbon})
vfonb FBONB 0 pwl({fbonb})
vinn  INN_S 0 pwl({inn})
vdrv  INN_DRV 0 pwl({drv})
xb VDD VB EN_S INP_S 0 0 0 0 0 0 FBON FBONB OA O N INN_S INN_DRV bench_fixture
vo OA O 0
* trtol=1: the flip-flops' clock is a Schmitt output, which sets no breakpoint, so the default
* step crosses their edges too coarsely. gear: the trapezoidal rule rings on IN- (the 20 to
* 33 uV read between IN- and OUT) and made a shifted +1 miss.
.option trtol=1 method=gear
.control
set num_threads=1
tran 1n {stop_time(tm):.12g} 0 {T_MAX:.12g}
write {raw} {saves}
.endc
.end
"""


def measure_pass(plot, code, vdd):
    """(vos0, vos_code, vdiff, held_code) of one pass from its raw plot.

    vos_code is None for a measure0 pass; vdiff is the largest |V(IN-) - V(OUT)| over the pass's
    windows; held_code is the code on the controller's nets at the end (log only)."""
    tm = pass_timing(code)
    t, vo, vi, vn = plot["time"], plot["v(o)"], plot["v(xb.inp)"], plot["v(n)"]
    wins = [tm.win0] + ([tm.win1] if tm.win1 else [])
    vos = [window_vos(t, vo, vi, a, b) for a, b in wins]
    vdiff = 0.0
    for a, b in wins:
        sel = (t >= a) & (t <= b)
        if sel.sum() < 2:
            raise BenchError(f"window {a:.4g}..{b:.4g} s holds fewer than 2 samples")
        vdiff = max(vdiff, float(abs(vn[sel] - vo[sel]).max()))
    levels = [float(plot[f"v({PREFIX}.{n})"][-1]) for n in CODE_NETS]
    if any(0.2 * vdd < v < 0.8 * vdd for v in levels):
        held = None
    else:
        held = pins_to_code(*[int(v > vdd / 2) for v in levels])
    return vos[0], (vos[1] if code else None), vdiff, held


def cpu_seconds():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    env = os.environ
    try:
        out = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
    except (KeyError, OSError, ValueError) as exc:
        print(f"tester: cannot start: {exc}", file=sys.stderr)
        return 1
    kit = kit_include(netlist_text)
    print(f"tester: corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED', '-')}, "
          f"vdd {vdd}, s_nom {S_NOM * 1e6:.1f} uV")
    count = [0]
    cpu0 = cpu_seconds()

    def measure(code):
        count[0] += 1
        tag = f"p{count[0]}_{'m0' if code == 0 else f'c{code:+d}'}"
        sp, raw, log = out / f"tester_{tag}.sp", out / f"tester_{tag}.raw", out / f"tester_{tag}.log"
        sp.write_text(deck_text(code, vdd, header, netlist, kit, raw))
        c0 = cpu_seconds()
        text = run_batch(sp, out, log)
        if re.search(r"transient op", text, re.I):
            print(f"tester: note: {log.name}: ngspice fell back to a transient operating point",
                  file=sys.stderr)
        vos0, vosc, vdiff, held = measure_pass(read_raw(raw), code, vdd)
        print(f"  pass {count[0]}: code {code:+d}: Vos(0) = {vos0 * 1e6:.1f} uV"
              + (f", Vos({code:+d}) = {vosc * 1e6:.1f} uV" if code else "")
              + f", vdiff = {vdiff * 1e6:.2f} uV, controller holds {held}, "
              f"cpu {cpu_seconds() - c0:.0f} s")
        return vos0, vosc, vdiff

    try:
        res = run_procedure(measure, S_NOM)
    except (BenchError, MeasureError, OSError) as exc:
        print(f"tester: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    cpu = cpu_seconds() - cpu0
    first, last = res.passes[0], res.passes[-1]
    print(f"tester: {'accepted' if res.accepted else 'REJECTED'}: {res.reason}")
    if res.accepted:
        trimmed, code = res.vos_final, res.code
    else:
        trimmed, code = abs(last.vos_code), last.code
        print("tester: rejected part: trimmed_uv is the last |Vos| measured, final_code the last "
              "code tried")
    print(f"trimmed_uv = {trimmed * 1e6:.6g}")
    print(f"vos_untrimmed_uv = {first.vos0 * 1e6:.6g}")
    print(f"final_code = {code}")
    if res.step is not None:
        print(f"part_step_uv = {res.step * 1e6:.6g}")
    print(f"passes = {len(res.passes)}")
    print(f"retries = {res.retries}")
    print(f"rejected = {0 if res.accepted else 1}")
    print(f"cpu_min = {cpu / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
