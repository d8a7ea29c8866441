"""The tester's bit pattern and its source waveforms (architecture, section "Logic").

The tester clocks on IN+ and puts data on IN-. A shift is the enter key, the
five code bits and the exit key, each key 16 bits, most significant bit first:

    ENTER (0xB4E2), S, M3, M2, M1, M0, EXIT (0x4B1D)   -> 37 bits

tester_pwl() turns bits into two ngspice PWL point lists, one for the IN+
source and one for the IN- source. The timing, with P the bit period, te the
edge time (linear ramps) and Tk = t0 + k P the start of bit k:

  IN+  idle level until t0, falls to 0 at t0, then for each bit: low from Tk,
       rises at Tk + P/2 to vdd, falls at Tk + P. After the last bit, instead
       of falling to 0 it goes from vdd straight to its idle level, so that no
       idle level makes another rising edge.
  IN-  idle level until t0, changes to bit 0 at t0 and to bit k at Tk, i.e.
       together with each falling edge of IN+, and back to its idle level with
       the last falling edge. The controller samples IN- on the rising edge of
       IN+ (its Schmitt's output), half a period from any data change: setup
       and hold are both P/2 - te.

Clock high and low are P/2 each between the mid-level crossings. The clock
runs at most at 10 MHz (high and low at least 40 ns): a shorter period raises
ValueError.

decode_pwl() reads the two lists back the way the controller does: IN- at each
rising crossing of vdd/2 on IN+, and checks that IN- stays on that rail for a
setup and hold time around it.
"""

import numpy as np

from .common import MeasureError, finite_number
from .trim import code_to_pins

ENTER = 0xB4E2
EXIT = 0x4B1D
KEY_BITS = 16
MIN_PERIOD = 100e-9  # s: 10 MHz
MIN_HALF = 40e-9  # s: clock high and low at least this long
DEFAULT_SETUP = 20e-9  # s: decode_pwl's window around each sampling edge
DEFAULT_HOLD = 20e-9


class PatternError(MeasureError):
    """A PWL list does not decode cleanly into bits."""


def word_bits(word, n=KEY_BITS):
    """The n bits of word, most significant first."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < (1 << n):
        raise ValueError(f"word {word!r} does not fit in {n} bits")
    return [(word >> (n - 1 - i)) & 1 for i in range(n)]


def shift_bits(code):
    """ENTER, then S, M3, M2, M1, M0 of code, then EXIT: 37 bits."""
    return word_bits(ENTER) + list(code_to_pins(code)) + word_bits(EXIT)


def _fmt(points):
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in points)


def tester_pwl(bits, t0, period, vdd, t_edge, vin_idle):
    """PWL point lists (pwl_inp, pwl_inn), each "t1 v1 t2 v2 ..." for `V... pwl(...)`."""
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for b in bits:
        if isinstance(b, bool) or b not in (0, 1):
            raise ValueError(f"bit {b!r} is not 0 or 1")
    t0 = finite_number(t0, "t0", ValueError)
    period = finite_number(period, "period", ValueError)
    vdd = finite_number(vdd, "vdd", ValueError)
    te = finite_number(t_edge, "t_edge", ValueError)
    idle = finite_number(vin_idle, "vin_idle", ValueError)
    if not t0 > 0:
        raise ValueError(f"t0 = {t0!r} must be positive (the PWL starts at 0)")
    if period < MIN_PERIOD * (1 - 1e-9) or period / 2 < MIN_HALF * (1 - 1e-9):
        raise ValueError(
            f"period {period!r} s: the clock runs at most at 10 MHz, high and low at least 40 ns"
        )
    if not 0 < te <= period / 4:
        raise ValueError(f"t_edge = {te!r} must be positive and at most a quarter period")
    if not vdd > 0:
        raise ValueError(f"vdd = {vdd!r} must be positive")
    if not 0 <= idle <= vdd:
        raise ValueError(f"vin_idle = {idle!r} must lie between 0 and vdd")

    half = period / 2
    n = len(bits)
    t_end = t0 + n * period
    inp = [(0.0, idle), (t0, idle), (t0 + te, 0.0)]
    inn = [(0.0, idle), (t0, idle), (t0 + te, vdd * bits[0])]
    for k in range(n):
        tk = t0 + k * period
        inp += [(tk + half, 0.0), (tk + half + te, vdd)]
        if k < n - 1:
            inp += [(tk + period, vdd), (tk + period + te, 0.0)]
            if bits[k + 1] != bits[k]:
                inn += [(tk + period, vdd * bits[k]), (tk + period + te, vdd * bits[k + 1])]
    inp += [(t_end, vdd), (t_end + te, idle)]
    inn += [(t_end, vdd * bits[-1]), (t_end + te, idle)]
    return _fmt(inp), _fmt(inn)


def parse_pwl(text):
    """A PWL point list "t1 v1 t2 v2 ..." -> (t, v) arrays; times must increase."""
    if not isinstance(text, str):
        raise PatternError(f"PWL list is not a string: {text!r}")
    tok = text.replace("(", " ").replace(")", " ").replace(",", " ").split()
    if len(tok) < 2 or len(tok) % 2:
        raise PatternError(f"PWL list has {len(tok)} numbers; an even count of 2 or more needed")
    try:
        vals = np.array([float(x) for x in tok])
    except ValueError as exc:
        raise PatternError(f"PWL list does not parse: {exc}") from None
    if not np.all(np.isfinite(vals)):
        raise PatternError("PWL list holds NaN or infinity")
    t, v = vals[0::2], vals[1::2]
    if np.any(np.diff(t) <= 0):
        raise PatternError("PWL times do not increase")
    return t, v


def _rising_crossings(t, v, level):
    out = []
    for i in range(len(t) - 1):
        if v[i] < level <= v[i + 1]:
            out.append(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return out


def decode_pwl(pwl_inp, pwl_inn, vdd, t_setup=DEFAULT_SETUP, t_hold=DEFAULT_HOLD):
    """Bits read from IN- at each rising vdd/2 crossing of IN+.

    IN- must sit within 10% of vdd of one rail from t_setup before each
    crossing to t_hold after it; otherwise (data changing near the sampling
    edge, e.g. on the wrong edge) PatternError is raised.
    """
    ti, vi = parse_pwl(pwl_inp)
    tn, vn = parse_pwl(pwl_inn)
    vdd = finite_number(vdd, "vdd", PatternError)
    ts = finite_number(t_setup, "t_setup", PatternError)
    th = finite_number(t_hold, "t_hold", PatternError)
    tol = 0.1 * vdd
    edges = _rising_crossings(ti, vi, vdd / 2)
    if not edges:
        raise PatternError("IN+ never rises through vdd/2")
    bits = []
    for k, tr in enumerate(edges):
        lo, hi = tr - ts, tr + th
        probe = np.concatenate(([lo, tr, hi], tn[(tn > lo) & (tn < hi)]))
        vals = np.interp(probe, tn, vn)
        sample = float(np.interp(tr, tn, vn))
        if abs(sample) <= tol:
            bit, rail = 0, 0.0
        elif abs(sample - vdd) <= tol:
            bit, rail = 1, vdd
        else:
            raise PatternError(
                f"bit {k}: IN- = {sample:.4g} V at the rising edge t = {tr:.6g} s is on neither rail"
            )
        if np.any(np.abs(vals - rail) > tol):
            raise PatternError(
                f"bit {k}: IN- leaves its rail within {ts:.3g} s before or {th:.3g} s after the "
                f"rising edge at t = {tr:.6g} s (data on the wrong edge?)"
            )
        bits.append(bit)
    return bits
