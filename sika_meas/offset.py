"""Window means and the buffer's offset.

window_mean(t, v, t_start, t_stop) is the time average of v over
[t_start, t_stop] by the trapezoid rule: (1 / (t_stop - t_start)) * integral of
v dt, with v interpolated linearly at the two ends of the window. A simulator
takes uneven time steps, so a plain mean of the samples would weight the
fast-stepped parts too much; the trapezoid average does not.

vos(t, vout, vinp, t_start, t_stop) is the offset as the architecture defines
it, Vos = V(OUT) - V(INP) in unity gain, averaged over the window.
"""

import numpy as np

from .common import MeasureError, as_trace, finite_number, interp_at


class OffsetError(MeasureError):
    """A window mean or offset could not be measured."""


def window_mean(t, v, t_start, t_stop):
    """Trapezoid time average of v over [t_start, t_stop].

    Raises OffsetError if the window is empty or reversed, not inside the
    record, or holds fewer than 2 samples, or if the data are unusable.
    """
    t, v = as_trace(t, v, OffsetError)
    a = finite_number(t_start, "t_start", OffsetError)
    b = finite_number(t_stop, "t_stop", OffsetError)
    if not b > a:
        raise OffsetError(f"window [{a!r}, {b!r}] is empty or reversed")
    if a < t[0] or b > t[-1]:
        raise OffsetError(f"window [{a!r}, {b!r}] is not inside the record [{t[0]!r}, {t[-1]!r}]")
    inside = (t >= a) & (t <= b)
    if np.count_nonzero(inside) < 2:
        raise OffsetError(
            f"window [{a!r}, {b!r}] holds {np.count_nonzero(inside)} samples; at least 2 needed"
        )
    tt = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    vv = np.concatenate(([interp_at(t, v, a)], v[(t > a) & (t < b)], [interp_at(t, v, b)]))
    area = float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)))
    return area / (b - a)


def vos(t, vout, vinp, t_start, t_stop):
    """Offset V(OUT) - V(INP), trapezoid-averaged over [t_start, t_stop] (volts)."""
    t, vo = as_trace(t, vout, OffsetError, names=("t", "vout"))
    _, vi = as_trace(t, vinp, OffsetError, names=("t", "vinp"))
    return window_mean(t, vo - vi, t_start, t_stop)
