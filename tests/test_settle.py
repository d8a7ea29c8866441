"""Tests of sika_meas.settle: known settling times, both directions, last entry, failures."""

from pathlib import Path

import numpy as np
import pytest

from sika_meas.raw import read_raw
from sika_meas.settle import SettleError, final_value, last_entry_time, settle_time

TAU, T0, BAND = 100e-9, 1e-6, 1e-3


def exp_step(amplitude, final=0.9, dt=1e-9, t_end=3e-6):
    """final - amplitude * exp(-(t - T0)/TAU) after T0, v(T0-) = final - amplitude before."""
    t = np.arange(0, t_end + dt / 2, dt)
    v = np.where(t < T0, final - amplitude, final - amplitude * np.exp(-(t - T0) / TAU))
    return t, v


@pytest.mark.parametrize("amplitude", [0.5, -0.5, 0.05, -0.05])
def test_exponential_both_directions(amplitude):
    t, v = exp_step(amplitude)
    want = TAU * np.log(abs(amplitude) / BAND)  # 621.5 ns for 0.5 V, 391.2 ns for 50 mV
    got = settle_time(t, v, T0, BAND)
    assert got == pytest.approx(want, abs=2e-9)


def test_explicit_final_and_window_agree():
    t, v = exp_step(0.5)
    a = settle_time(t, v, T0, BAND, final=0.9)
    b = settle_time(t, v, T0, BAND, final_window=0.5e-6)
    assert a == pytest.approx(b, abs=1e-10)  # the tail is 0.2 uV from final at 1.5 us
    assert final_value(t, v, T0) == pytest.approx(0.9, abs=1e-8)  # last 200 ns: within 8 nV


def test_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-9, 8e-9, 2000))))
    t = t[t <= 4e-6]
    v = np.where(t < T0, 0.4, 0.9 - 0.5 * np.exp(-(t - T0) / TAU))
    assert settle_time(t, v, T0, BAND) == pytest.approx(TAU * np.log(500), abs=3e-9)


def _pwl(points, dt=None):
    t, v = (np.array(x, dtype=float) for x in zip(*points))
    return t, v


# A trace that enters the band (final 0, band 0.1), leaves it and enters again.
# Piecewise linear, so the interpolated entry is exact.
@pytest.mark.parametrize("first,second,want", [
    (0.5, 0.3, 4e-6 + (0.2 / 0.3) * 1e-6),    # big excursion, then a smaller one: the last decides
    (0.3, 0.5, 6e-6 + (0.4 / 0.5) * 1e-6),    # small, then big
    (-0.5, -0.3, 4e-6 + (0.2 / 0.3) * 1e-6),  # the same below the final value
    (-0.3, -0.5, 6e-6 + (0.4 / 0.5) * 1e-6),
])
def test_last_entry_after_excursions(first, second, want):
    if abs(first) > abs(second):
        pts = [(0, 1), (1e-6, 1), (2e-6, 0), (3e-6, 0), (3.5e-6, first), (4e-6, second),
               (5e-6, 0), (10e-6, 0)]
    else:
        pts = [(0, 1), (1e-6, 1), (2e-6, 0), (3e-6, 0), (4e-6, first), (5e-6, 0),
               (6e-6, second), (7e-6, 0), (10e-6, 0)]
    t, v = _pwl(pts)
    assert last_entry_time(t, v, 0.0, 0.1) == pytest.approx(want, rel=1e-12)
    assert settle_time(t, v, 1e-6, 0.1, final=0.0) == pytest.approx(want - 1e-6, rel=1e-12)


def test_inside_from_t0_is_zero():
    t, v = _pwl([(0, 0.0), (1e-6, 0.05), (2e-6, 0.0)])
    assert settle_time(t, v, 0.5e-6, 0.1, final=0.0) == 0.0


def test_edge_of_band_counts_as_inside():
    t, v = _pwl([(0, 1.0), (1e-6, 0.1), (2e-6, 0.1)])
    assert last_entry_time(t, v, 0.0, 0.1) == pytest.approx(1e-6)


def test_rc_deck_from_ngspice():
    p = read_raw(Path(__file__).parent / "cases" / "rc_tran.binary.rawfile")
    t = p["time"]
    # 1 V steps with 1 ns edges at 0.5 us into tau = 100 ns: tau ln(1005.02) = 691.3 ns (raw_rc.sp)
    for node in ("v(b)", "v(d)"):
        assert settle_time(t, p[node], 0.5e-6, 1e-3) == pytest.approx(691.3e-9, abs=2e-9)


# ---- inputs that must fail ---------------------------------------------------

def test_not_settled_at_end():
    t, v = exp_step(0.5, t_end=1.5e-6)  # ends 500 ns after the step: 3.4 mV away
    with pytest.raises(SettleError, match="not settled"):
        settle_time(t, v, T0, BAND, final=0.9)


def test_not_settled_with_default_final_is_caught():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.0, (t - 1e-6) * 1e6)  # a ramp to the end: never settles
    with pytest.raises(SettleError):
        settle_time(t, v, 1e-6, 1e-3)


@pytest.mark.parametrize("t0", [-1e-9, 3e-6, 5e-6, float("nan"), None])
def test_t0_outside_record(t0):
    t, v = exp_step(0.5)
    with pytest.raises(SettleError):
        settle_time(t, v, t0, BAND)


def test_mismatched_arrays():
    t, v = exp_step(0.5)
    with pytest.raises(SettleError, match="samples"):
        settle_time(t, v[:-1], T0, BAND)


@pytest.mark.parametrize("which", ["t", "v"])
def test_nan(which):
    t, v = exp_step(0.5)
    (t if which == "t" else v)[1500] = np.nan
    with pytest.raises(SettleError, match="NaN"):
        settle_time(t, v, T0, BAND)


@pytest.mark.parametrize("band", [0.0, -1e-3, float("nan")])
def test_bad_band(band):
    t, v = exp_step(0.5)
    with pytest.raises(SettleError):
        settle_time(t, v, T0, band)


def test_window_before_t0():
    t, v = exp_step(0.5)
    with pytest.raises(SettleError, match="before t0"):
        settle_time(t, v, T0, BAND, final_window=2.5e-6)


def test_decreasing_time():
    t, v = exp_step(0.5)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(SettleError, match="decreases"):
        settle_time(t, v, T0, BAND)
