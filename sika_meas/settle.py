"""Settling time.

settle_time(t, v, t0, band, final=None, final_window=None) is the time from t0
until v last enters the band |v - final| <= band and stays in it up to the end
of the record. The entry time is interpolated linearly between the last sample
outside the band and the first one inside. A sample on the band's edge counts
as inside. If v is inside the band from t0 on, the settling time is 0.

final defaults to the trapezoid mean of v over the last final_window seconds
of the record; final_window defaults to DEFAULT_FINAL_FRACTION (10%) of the
time from t0 to the end of the record. The window must lie after t0.

Raises SettleError if v is outside the band at the end of the record (it has
not settled, so no time can be given), if t0 is outside the record, if the
arrays differ in length or hold NaN, or if band is not positive.
"""

import numpy as np

from .common import MeasureError, as_trace, finite_number, interp_at
from .offset import OffsetError, window_mean

DEFAULT_FINAL_FRACTION = 0.10


class SettleError(MeasureError):
    """A settling time could not be measured."""


def final_value(t, v, t0, final_window=None):
    """Trapezoid mean of v over the last final_window seconds (default: 10% of t0..end)."""
    t, v = as_trace(t, v, SettleError)
    t0 = finite_number(t0, "t0", SettleError)
    if not t[0] <= t0 < t[-1]:
        raise SettleError(f"t0 = {t0!r} is outside the record [{t[0]!r}, {t[-1]!r})")
    if final_window is None:
        final_window = DEFAULT_FINAL_FRACTION * (t[-1] - t0)
    w = finite_number(final_window, "final_window", SettleError)
    if not w > 0:
        raise SettleError(f"final_window = {w!r} must be positive")
    if t[-1] - w < t0:
        raise SettleError(f"final_window = {w!r} reaches back before t0 = {t0!r}")
    try:
        return window_mean(t, v, t[-1] - w, t[-1])
    except OffsetError as exc:
        raise SettleError(f"final value: {exc}") from None


def last_entry_time(t, v, final, band, t_from=None):
    """Absolute time at which v last enters |v - final| <= band, staying in up to the end.

    Only the record from t_from on (default: its start) is looked at; if v is
    inside the band over all of it, t_from is returned.
    """
    t, v = as_trace(t, v, SettleError)
    final = finite_number(final, "final", SettleError)
    band = finite_number(band, "band", SettleError)
    if not band > 0:
        raise SettleError(f"band = {band!r} must be positive")
    t_from = t[0] if t_from is None else finite_number(t_from, "t_from", SettleError)
    if not t[0] <= t_from < t[-1]:
        raise SettleError(f"t = {t_from!r} is outside the record [{t[0]!r}, {t[-1]!r})")
    keep = t > t_from
    tt = np.concatenate(([t_from], t[keep]))
    vv = np.concatenate(([interp_at(t, v, t_from)], v[keep]))
    err = vv - final
    outside = np.abs(err) > band
    if outside[-1]:
        raise SettleError(
            f"not settled: |v - final| = {abs(err[-1])!r} > band {band!r} at the end of the record "
            f"(t = {tt[-1]!r})"
        )
    idx = np.flatnonzero(outside)
    if idx.size == 0:
        return float(t_from)
    i = int(idx[-1])  # last sample outside; sample i + 1 is inside
    level = final + np.sign(err[i]) * band
    dv = vv[i + 1] - vv[i]
    frac = (level - vv[i]) / dv  # dv != 0: one sample is outside the band, the other inside
    return float(tt[i] + frac * (tt[i + 1] - tt[i]))


def settle_time(t, v, t0, band, final=None, final_window=None):
    """Time from t0 until v last enters |v - final| <= band for good (seconds)."""
    t, v = as_trace(t, v, SettleError)
    t0 = finite_number(t0, "t0", SettleError)
    if not t[0] <= t0 < t[-1]:
        raise SettleError(f"t0 = {t0!r} is outside the record [{t[0]!r}, {t[-1]!r})")
    if final is None:
        final = final_value(t, v, t0, final_window)
    elif final_window is not None:
        raise SettleError("give final or final_window, not both")
    return last_entry_time(t, v, final, band, t_from=t0) - t0
