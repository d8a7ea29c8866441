"""Input checks shared by the waveform measurements (settle, offset)."""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the data it was given."""


def finite_number(x, what, error=MeasureError):
    """Return x as a float; raise `error` if it is missing, not a number or not finite."""
    if x is None or isinstance(x, bool):
        raise error(f"{what}: missing or not a number ({x!r})")
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise error(f"{what}: not a number ({x!r})") from None
    if not math.isfinite(f):
        raise error(f"{what}: not finite ({f!r})")
    return f


def as_trace(t, v, error=MeasureError, names=("t", "v")):
    """Check a sampled waveform and return it as two float arrays.

    t and v must be 1-D, of equal length (at least 2), finite, and t must not
    decrease (a simulator may repeat a time point at a breakpoint).
    """
    if t is None or v is None:
        raise error(f"{names[0]} or {names[1]} is missing")
    try:
        ta = np.asarray(t, dtype=float)
        va = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise error(f"{names[0]}/{names[1]} are not real numbers: {exc}") from None
    if ta.ndim != 1 or va.ndim != 1:
        raise error(f"{names[0]} and {names[1]} must be 1-D arrays")
    if ta.size != va.size:
        raise error(f"{names[0]} has {ta.size} samples, {names[1]} has {va.size}")
    if ta.size < 2:
        raise error(f"need at least 2 samples, got {ta.size}")
    if not np.all(np.isfinite(ta)):
        raise error(f"{names[0]} contains NaN or infinity")
    if not np.all(np.isfinite(va)):
        raise error(f"{names[1]} contains NaN or infinity")
    if np.any(np.diff(ta) < 0):
        raise error(f"{names[0]} decreases")
    if ta[-1] <= ta[0]:
        raise error(f"{names[0]} spans no time")
    return ta, va


def interp_at(t, v, x):
    """Linear interpolation of v at time x (x inside the record)."""
    return float(np.interp(x, t, v))
