"""Event counts and state comparisons on transient records.

count_crossings(t, v, level, t_from) counts how often v crosses `level` after
time t_from: a crossing is a pair of consecutive samples on opposite sides of
the level (a sample exactly on it takes the side of the one before it). The
lockout bench counts the trim-code bits' crossings of VDD/2.

final_difference(a, b, names) is the largest |a[name][-1] - b[name][-1]| over
the listed vectors of two transient records (the float bench's two starts),
with the name where it occurs. Both records must hold every listed vector.

Both raise EventError on anything they cannot use (unequal arrays, NaN, a
t_from outside the record, an empty list, a vector missing from a record).
"""

import numpy as np

from .common import MeasureError, as_trace, finite_number


class EventError(MeasureError):
    """An event count or comparison could not be made."""


def count_crossings(t, v, level, t_from):
    t, v = as_trace(t, v, EventError)
    level = finite_number(level, "level", EventError)
    t_from = finite_number(t_from, "t_from", EventError)
    if not t[0] <= t_from < t[-1]:
        raise EventError(f"t_from = {t_from!r} is outside the record [{t[0]!r}, {t[-1]!r})")
    v = v[t >= t_from]
    side = np.where(v > level, 1, np.where(v < level, -1, 0))
    # a sample on the level keeps the side of the sample before it
    for i in range(1, side.size):
        if side[i] == 0:
            side[i] = side[i - 1]
    side = side[side != 0]
    return int(np.count_nonzero(np.diff(side)))


def final_difference(a, b, names):
    names = list(names)
    if not names:
        raise EventError("no vectors to compare")
    worst, where = -1.0, None
    for n in names:
        key = n.lower()
        if key not in a or key not in b:
            raise EventError(f"vector {n!r} is missing from a record")
        va = np.asarray(a[key]); vb = np.asarray(b[key])
        if va.size == 0 or vb.size == 0:
            raise EventError(f"vector {n!r} is empty")
        if va.dtype.kind == "c" or vb.dtype.kind == "c":
            raise EventError(f"vector {n!r} is complex; transient records are needed")
        d = abs(float(va[-1]) - float(vb[-1]))
        if not np.isfinite(d):
            raise EventError(f"vector {n!r} ends in NaN or infinity")
        if d > worst:
            worst, where = d, n
    return worst, where
