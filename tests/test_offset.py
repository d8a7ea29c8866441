"""Tests of sika_meas.offset: trapezoid window means and Vos of both signs."""

import numpy as np
import pytest

from sika_meas.offset import OffsetError, vos, window_mean


def test_ramp_mean_is_midpoint():
    t = np.linspace(0, 10e-6, 11)
    v = 0.1 + 1e5 * t  # 0.1 V to 1.1 V
    # window edges fall between samples: interpolated
    assert window_mean(t, v, 2.5e-6, 7.5e-6) == pytest.approx(0.1 + 1e5 * 5e-6, rel=1e-12)


def test_uneven_steps_are_time_weighted():
    # 1 V on [0, 1 us), 3 V on (1 us, 2 us], 1 ns edge; many samples on the 1 V part.
    t = np.concatenate((np.linspace(0, 1e-6, 1001), [1.001e-6, 2e-6]))
    v = np.concatenate((np.ones(1001), [3.0, 3.0]))
    got = window_mean(t, v, 0.0, 2e-6)
    assert got == pytest.approx((1.0 * 1e-6 + 2.0 * 1e-9 + 3.0 * 0.999e-6) / 2e-6, rel=1e-12)
    assert abs(np.mean(v) - got) > 0.9  # a plain sample mean would be about 1 V


@pytest.mark.parametrize("offset", [300e-6, -700e-6])
def test_vos_both_signs(offset):
    t = np.linspace(0, 20e-6, 4001)
    vinp = 0.9 + 0.01 * np.sin(2 * np.pi * 1e6 * t)  # a 1 MHz input, 10 whole periods in the window
    vout = vinp + offset + 50e-6 * np.sin(2 * np.pi * 2e6 * t)  # plus ripple of zero mean
    got = vos(t, vout, vinp, 5e-6, 15e-6)
    assert got == pytest.approx(offset, abs=1e-9)
    # V(OUT) - V(INP), not the reverse
    assert vos(t, vinp, vout, 5e-6, 15e-6) == pytest.approx(-offset, abs=1e-9)


def test_vos_uses_only_the_window():
    t = np.linspace(0, 10e-6, 1001)
    vinp = np.full_like(t, 0.9)
    vout = np.where(t < 4e-6, 0.5, 0.9 + 300e-6)  # still slewing before 4 us
    assert vos(t, vout, vinp, 5e-6, 10e-6) == pytest.approx(300e-6, abs=1e-12)


# ---- inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("a,b,msg", [
    (-1e-6, 5e-6, "not inside"),
    (5e-6, 11e-6, "not inside"),
    (6e-6, 5e-6, "empty or reversed"),
    (5e-6, 5e-6, "empty or reversed"),
    (5.01e-6, 5.02e-6, "holds 0 samples"),
    (4.95e-6, 5.05e-6, "holds 1 samples"),
    (float("nan"), 5e-6, "not finite"),
    (None, 5e-6, "missing"),
])
def test_bad_windows(a, b, msg):
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(OffsetError, match=msg):
        window_mean(t, np.ones_like(t), a, b)


def test_nan_in_signal():
    t = np.linspace(0, 10e-6, 101)
    v = np.ones_like(t)
    v[50] = np.nan
    with pytest.raises(OffsetError, match="NaN"):
        vos(t, v, np.ones_like(t), 2e-6, 8e-6)


def test_mismatched_lengths():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(OffsetError):
        vos(t, np.ones(101), np.ones(100), 2e-6, 8e-6)


def test_missing_signal():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(OffsetError, match="missing"):
        vos(t, None, np.ones(101), 2e-6, 8e-6)
