#!/usr/bin/env python3
"""codeshift: waveforms and post script of the lock-low code-shift bench (benches/codeshift.sp).

    python3 benches/codeshift.py pwl > benches/codeshift_pwl.sp
    python3 benches/codeshift.py measure $SIGNOFF_DIR/codeshift.raw

The deck's parameter shift picks one code of CODES a run; the step is (Vos(code) - Vos(0)) / code.
Shift PULSE_SHIFT goes on after its held-code window: EN low for 1 us, then high again.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.common import MeasureError  # noqa: E402
from sika_meas.offset import vos, window_mean  # noqa: E402
from sika_meas.pattern import decode_pwl, parse_pwl, shift_bits, tester_pwl  # noqa: E402
from sika_meas.raw import read_raw  # noqa: E402
from sika_meas.settle import settle_time  # noqa: E402
from sika_meas.trim import pins_to_code  # noqa: E402

CODES = (15, -15, -10)
T_LOW = 0.5e-6       # EN low before each entry
T_WAIT = 2e-6        # settling before each window
T_WIN = 0.5e-6       # offset window
T_GUARD = 50e-9      # gate open -> IN- driven -> pattern; pattern end -> IN- released -> gate closed
T_CTRL = 5e-9        # EN, gate and IN- switch edges
PERIOD = 100e-9      # 10 MHz
T_EDGE = 2e-9        # IN+ and IN- edges
T_TAIL = 10e-9       # record past the last window
IDLE = 0.5           # IN+ and IN- idle at VDD/2 (the sources are at unit amplitude)
CODE_NETS = ("c4n", "c3n", "c2n", "c1n", "c0n")  # S, M3..M0 seen by the DAC, normalised to VDD
NETS_MARGIN = 0.2    # a code net within 20% of VDD from mid-rail is read as no level

# EN-low pulse after the hold: the shortest of the three runs carries it (design notes)
PULSE_SHIFT = 2
T_EN_OFF = 1e-6      # EN low
T_BACK = 2.5e-6      # after EN rises: the 2 us wake-up limit, then 0.5 us that OUT must stay
BAND = 1e-3          # OUT back within 1 mV of its own code-0 value
EN_NET = "enn"       # the EN pin, normalised to VDD


class CodeshiftError(MeasureError):
    """The code-shift record cannot be measured."""


@dataclass(frozen=True)
class Segment:
    code: int
    en_low: float
    en_high: float
    win0: tuple
    t_open: float
    t_drive: float
    t0: float
    t_end: float
    t_release: float
    t_close: float
    win1: tuple
    en_fall: float = None
    en_rise: float = None

    @property
    def end(self):
        return self.win1[1] if self.en_rise is None else self.en_rise + T_BACK


def segments(codes=CODES, pulse=False):
    """The instants of each shift, one after the other from t = 0; pulse: the last shift ends
    with the EN-low pulse."""
    out, t = [], 0.0
    for k, code in enumerate(codes):
        if code == 0:
            raise ValueError("code 0 has no step to measure")
        en_high = t + T_LOW
        win0 = (en_high + T_WAIT, en_high + T_WAIT + T_WIN)
        t_open = win0[1]
        t_drive = t_open + T_GUARD
        t0 = t_drive + T_GUARD
        t_end = t0 + len(shift_bits(code)) * PERIOD + T_EDGE
        t_release = t_end + T_GUARD
        t_close = t_release + T_GUARD
        win1 = (t_close + T_WAIT, t_close + T_WAIT + T_WIN)
        pulsed = pulse and k == len(codes) - 1
        en_fall = win1[1] if pulsed else None
        en_rise = win1[1] + T_EN_OFF if pulsed else None
        out.append(Segment(code, t, en_high, win0, t_open, t_drive, t0, t_end, t_release,
                           t_close, win1, en_fall, en_rise))
        t = out[-1].end
    return out


def stop_time(codes=CODES, pulse=False):
    return segments(codes, pulse)[-1].end + T_TAIL


def _fmt(points):
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in points)


def _pulses(intervals, level_in, level_out):
    """level_out outside and level_in inside each (start, stop), T_CTRL edges."""
    pts = [(0.0, level_out)]
    for a, b in intervals:
        pts += [(a, level_out), (a + T_CTRL, level_in), (b, level_in), (b + T_CTRL, level_out)]
    return pts


def sources(codes=CODES, pulse=False):
    """Unit-amplitude PWL lists: (uclk, udat, uen, ufbon, udrv); ufbon is 1 with the gate closed."""
    segs = segments(codes, pulse)
    clk, dat, bits = [], [], []
    for s in segs:
        b = shift_bits(s.code)
        c, d = tester_pwl(b, s.t0, PERIOD, 1.0, T_EDGE, IDLE)
        tc, vc = parse_pwl(c)
        td, vd = parse_pwl(d)
        skip = 1 if clk else 0  # each list starts with (0, idle); keep the first only
        clk += list(zip(tc[skip:], vc[skip:]))
        dat += list(zip(td[skip:], vd[skip:]))
        bits += b
    clk, dat = _fmt(clk), _fmt(dat)
    if decode_pwl(clk, dat, 1.0) != bits:
        raise ValueError("the shift pattern does not decode to its own bits")
    # EN: low from each segment's start to its EN edge (the first starts low at t = 0)
    en = [(0.0, 0.0)]
    for s in segs:
        if s.en_low > 0:
            en += [(s.en_low, 1.0), (s.en_low + T_CTRL, 0.0)]
        en += [(s.en_high, 0.0), (s.en_high + T_CTRL, 1.0)]
        if s.en_fall is not None:
            en += [(s.en_fall, 1.0), (s.en_fall + T_CTRL, 0.0), (s.en_rise, 0.0),
                   (s.en_rise + T_CTRL, 1.0)]
    fbon = _pulses([(s.t_open, s.t_close) for s in segs], 0.0, 1.0)
    drv = _pulses([(s.t_drive, s.t_release) for s in segs], 1.0, 0.0)
    return clk, dat, _fmt(en), _fmt(fbon), _fmt(drv)


def pwl_file(codes=CODES):
    """One set of sources a code, each starting at t = 0 and named by its shift number, and each
    shift's stop time as parameter stopN."""
    lines = ["* codeshift_pwl: generated by benches/codeshift.py pwl; do not edit."]
    for k, code in enumerate(codes, 1):
        pulse = k == PULSE_SHIFT
        clk, dat, en, fbon, drv = sources((code,), pulse)
        then = f", then EN low for {T_EN_OFF * 1e6:g} us and high again" if pulse else ""
        lines += [
            f"* shift {k}: code {code:+d} after EN low{then}; 10 MHz, unit amplitude, stop at "
            f"{stop_time((code,), pulse):.12g} s",
            f"vuclk{k} UCLK{k} 0 pwl({clk})",
            f"vudat{k} UDAT{k} 0 pwl({dat})",
            f"vuen{k}  UEN{k} 0 pwl({en})",
            f"vufb{k}  UFBON{k} 0 pwl({fbon})",
            f"vudrv{k} UDRV{k} 0 pwl({drv})",
        ]
    stops = " ".join(f"stop{k}={stop_time((c,), k == PULSE_SHIFT):.12g}"
                     for k, c in enumerate(codes, 1))
    lines.append(f".param {stops}")
    return "\n".join(lines + [""])


def shift_number(plot, codes=CODES):
    """The deck's shift number (vector v(shift)), 1 to len(codes)."""
    if "v(shift)" not in plot:
        raise CodeshiftError("the record has no v(shift)")
    k = float(plot["v(shift)"][0])
    n = round(k)
    # ngspice writes the parameter as computed: 3 may come back as 3.0000000000000004
    if abs(k - n) > 1e-6 or n not in range(1, len(codes) + 1):
        raise CodeshiftError(f"shift {k:g} names none of the codes {codes}")
    return n


def shift_code(plot, codes=CODES):
    """The code of the run, from the deck's shift number."""
    return codes[shift_number(plot, codes) - 1]


def held_code(plot, t):
    """The code on the nets C4..C0 at time t; CodeshiftError where a net is near mid-rail."""
    time = plot["time"]
    if not time[0] <= t <= time[-1]:
        raise CodeshiftError(f"t = {t:.6g} s is outside the record")
    levels = []
    for n in CODE_NETS:
        if n not in plot:
            raise CodeshiftError(f"the record has no {n}")
        v = float(plot[n][time <= t][-1])
        if 0.5 - NETS_MARGIN < v < 0.5 + NETS_MARGIN:
            raise CodeshiftError(f"{n} = {v:.3f} VDD at t = {t:.6g} s is on neither rail")
        levels.append(1 if v > 0.5 else 0)
    return pins_to_code(*levels)


def measure(plot, codes, pulse=False):
    """[(code, code before, code after, vos0, vos_code, step)] of every shift in the record."""
    for n in ("time", "v(o)", "v(xb.inp)"):
        if n not in plot:
            raise CodeshiftError(f"the record has no {n}")
    t, vo, vi = plot["time"], plot["v(o)"], plot["v(xb.inp)"]
    if t[-1] < stop_time(codes, pulse) - T_TAIL:
        raise CodeshiftError(f"the record ends at {t[-1]:.6g} s, before the end of its last shift")
    rows = []
    for s in segments(codes, pulse):
        v0 = vos(t, vo, vi, *s.win0)
        vc = vos(t, vo, vi, *s.win1)
        rows.append((s.code, held_code(plot, s.win0[1]), held_code(plot, s.win1[1]), v0, vc,
                     (vc - v0) / s.code))
    return rows


def _crossing(t, v, level, t_from, t_to, rising):
    """First time in [t_from, t_to] at which v crosses level in the given direction, or None."""
    i = np.flatnonzero((t >= t_from) & (t <= t_to))
    if i.size < 2:
        return None
    below = v[i] < level
    step = below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:]
    hits = np.flatnonzero(step)
    if hits.size == 0:
        return None
    a, b = i[hits[0]], i[hits[0] + 1]
    return float(t[a] + (level - v[a]) / (v[b] - v[a]) * (t[b] - t[a]))


def en_pulse(plot, seg):
    """(en_clear, en_return, code at the end) of a shift that ends with the EN-low pulse.

    en_clear: from EN falling through mid-rail until every code net is below its low level for
    the rest of the EN-low time. en_return: from EN rising through mid-rail until OUT stays
    within BAND of its mean over the shift's code-0 window. Seconds.
    """
    for n in ("time", "v(o)", EN_NET, *CODE_NETS):
        if n not in plot:
            raise CodeshiftError(f"the record has no {n}")
    t, en = plot["time"], plot[EN_NET]
    t_fall = _crossing(t, en, 0.5, seg.win1[1], seg.en_rise, rising=False)
    t_rise = None if t_fall is None else _crossing(t, en, 0.5, t_fall, seg.end, rising=True)
    if t_fall is None or t_rise is None:
        raise CodeshiftError("EN does not fall and rise again through mid-rail after the hold")
    low = 0.5 - NETS_MARGIN
    cleared = t_fall
    for n in CODE_NETS:
        v = plot[n]
        if np.interp(t_rise, t, v) >= low:
            raise CodeshiftError(f"{n} is still at {np.interp(t_rise, t, v):.3f} VDD when EN rises")
        high = np.flatnonzero((t >= t_fall) & (t <= t_rise) & (v >= low))
        if high.size:
            a = high[-1]
            t_low = t[a] + (low - v[a]) / (v[a + 1] - v[a]) * (t[a + 1] - t[a])
            cleared = max(cleared, float(t_low))
    vo = plot["v(o)"]
    out0 = window_mean(t, vo, *seg.win0)
    back = settle_time(t, vo, t_rise, BAND, final=out0)
    return cleared - t_fall, back, held_code(plot, t[-1])


def main(argv):
    if argv[1:2] == ["pwl"] and len(argv) == 2:
        sys.stdout.write(pwl_file())
        return 0
    if argv[1:2] != ["measure"] or len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        plot = read_raw(argv[2])
        code = shift_code(plot)
        pulse = shift_number(plot) == PULSE_SHIFT
        rows = measure(plot, (code,), pulse)
        if pulse:
            clear, back, end_code = en_pulse(plot, segments((code,), pulse)[-1])
    except (MeasureError, OSError) as exc:
        print(f"codeshift: {exc}", file=sys.stderr)
        return 1
    errors = 0
    for code, before, after, v0, vc, step in rows:
        # each entry starts from EN low, which resets the controller to the pins (code 0)
        errors += (before != 0) + (after != code)
        print(f"code {code:+d}: the nets hold {before:+d} before the entry and {after:+d} after it; "
              f"Vos(0) = {v0 * 1e6:.1f} uV, Vos({code:+d}) = {vc * 1e6:.1f} uV")
    if pulse:
        errors += end_code != 0
        print(f"EN low after the hold: the code nets low {clear * 1e9:.1f} ns after EN fell, "
              f"OUT back within {BAND * 1e3:g} mV of its code-0 value {back * 1e6:.3f} us "
              f"after EN rose, the nets hold {end_code:+d} at the end")
    print(f"code_errors = {errors}")
    for code, *_, step in rows:
        print(f"step_uv = {step * 1e6:.6g}")
    if pulse:
        print(f"en_clear_ns = {clear * 1e9:.6g}")
        print(f"en_return_us = {back * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
