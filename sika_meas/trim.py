"""Trim-code arithmetic of the tester procedure (architecture, section "Tester procedure").

A code c is an integer from -15 to +15: c = +M with TRIM_S = 0 and c = -M with
TRIM_S = 1, M = TRIM_M3..0. +0 and -0 are the same code (both give pins with
S = 0 here). A positive code raises the offset Vos = V(OUT) - V(INP) by one
step, 200 to 450 uV, per code.

Rounding is half away from zero (round_half_away): 0.5 -> 1, -0.5 -> -1,
2.5 -> 3. Python's round() rounds halves to even and is not used.

  first_code(vos0, s_nom)      = clamp(round(-vos0 / s_nom), -15, 15), but +1
                                 where that gives 0, so that the part's step can
                                 be measured (a code of 0 would make it 0/0)
  part_step(vos0, vos_c1, c1)  = (vos_c1 - vos0) / c1
  second_code(c1, vos_c1, s)   = clamp(c1 + round(-vos_c1 / s), -15, 15), 0 allowed
  step_ok(s)                   = 200e-6 <= s <= 450e-6 (a positive step: a
                                 positive code raises the offset)
"""

import math
import numbers

from .common import MeasureError, finite_number

CODE_MIN = -15
CODE_MAX = 15
STEP_MIN = 200e-6  # V, smallest step per code the specification allows
STEP_MAX = 450e-6  # V, largest
# The datasheet's typical step at 27 C, which the tester procedure uses as s_nom: the mean
# step of the trim_step bench at tt (step_mean_uv = 277.84, schematic, signoff sim at tt).
NOMINAL_STEP = 278e-6  # V


class TrimError(MeasureError):
    """A trim code or step could not be computed."""


def round_half_away(x):
    """Round to the nearest integer, halves away from zero (2.5 -> 3, -2.5 -> -3)."""
    x = finite_number(x, "value to round", TrimError)
    n = math.floor(abs(x) + 0.5)
    return int(n if x >= 0 else -n)


def clamp_code(n):
    return max(CODE_MIN, min(CODE_MAX, int(n)))


def check_code(c, what="code"):
    """Return c as an int if it is an integer code in -15..+15, else raise TrimError."""
    if isinstance(c, bool) or not isinstance(c, numbers.Integral):
        raise TrimError(f"{what} must be an integer, got {c!r}")
    c = int(c)
    if not CODE_MIN <= c <= CODE_MAX:
        raise TrimError(f"{what} = {c} is outside {CODE_MIN}..{CODE_MAX}")
    return c


def code_to_pins(c):
    """Code -> (S, M3, M2, M1, M0), each 0 or 1. Code 0 gives S = 0."""
    c = check_code(c)
    s = 1 if c < 0 else 0
    m = abs(c)
    return (s, (m >> 3) & 1, (m >> 2) & 1, (m >> 1) & 1, m & 1)


def pins_to_code(s, m3, m2, m1, m0):
    """(S, M3, M2, M1, M0) -> code; S = 1 with M = 0 gives 0 (the same as +0)."""
    bits = (s, m3, m2, m1, m0)
    for name, b in zip(("S", "M3", "M2", "M1", "M0"), bits):
        if isinstance(b, bool) or b not in (0, 1):
            raise TrimError(f"pin {name} must be 0 or 1, got {b!r}")
    m = 8 * m3 + 4 * m2 + 2 * m1 + m0
    return -m if s else m


def _step_value(s, what):
    s = finite_number(s, what, TrimError)
    if not s > 0:
        raise TrimError(f"{what} = {s!r} must be positive")
    return s


def first_code(vos0, s_nom):
    """First code c1 = clamp(round(-Vos(0) / s_nom), -15, 15), with 0 replaced by +1."""
    vos0 = finite_number(vos0, "Vos(0)", TrimError)
    s_nom = _step_value(s_nom, "s_nom")
    c = clamp_code(round_half_away(-vos0 / s_nom))
    return 1 if c == 0 else c


def part_step(vos0, vos_c1, c1):
    """The part's step per code, (Vos(c1) - Vos(0)) / c1 (volts; raises for c1 = 0)."""
    vos0 = finite_number(vos0, "Vos(0)", TrimError)
    vos_c1 = finite_number(vos_c1, "Vos(c1)", TrimError)
    c1 = check_code(c1, "c1")
    if c1 == 0:
        raise TrimError("c1 = 0: the step cannot be measured at code 0")
    return (vos_c1 - vos0) / c1


def second_code(c1, vos_c1, s):
    """Second code c2 = clamp(c1 + round(-Vos(c1) / s), -15, 15); 0 is allowed."""
    c1 = check_code(c1, "c1")
    vos_c1 = finite_number(vos_c1, "Vos(c1)", TrimError)
    s = _step_value(s, "step s")
    return clamp_code(c1 + round_half_away(-vos_c1 / s))


def step_ok(s):
    """True if the part's step lies within 200 to 450 uV, positive."""
    s = finite_number(s, "step", TrimError)
    return STEP_MIN <= s <= STEP_MAX
