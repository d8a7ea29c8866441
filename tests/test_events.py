"""Tests of sika_meas.events: crossings counted and final states compared."""

import numpy as np
import pytest

from sika_meas.events import EventError, count_crossings, final_difference


def square(n_edges, t_end=10e-6, n=2001):
    t = np.linspace(0, t_end, n, endpoint=False)
    period = t_end / (n_edges + 1)
    v = np.where((t // period) % 2 == 0, 0.0, 1.8)
    return t, v


def test_counts_each_edge():
    t, v = square(7)
    assert count_crossings(t, v, 0.9, 0.0) == 7


def test_counts_only_after_t_from():
    t, v = square(7)          # edges at k * 1.25 us, k = 1..7
    assert count_crossings(t, v, 0.9, 5.1e-6) == 3


def test_no_crossing_is_zero_not_an_error():
    t = np.linspace(0, 1e-6, 11)
    assert count_crossings(t, np.full(11, 1.8), 0.9, 0.0) == 0


def test_touching_the_level_is_not_a_crossing():
    t = np.linspace(0, 4e-6, 5)
    v = np.array([0.0, 0.9, 0.0, 0.9, 0.0])
    assert count_crossings(t, v, 0.9, 0.0) == 0
    v2 = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert count_crossings(t, v2, 0.9, 0.0) == 2


@pytest.mark.parametrize("bad", [
    dict(t=np.linspace(0, 1, 5), v=np.array([0, 1, np.nan, 1, 0.0]), level=0.5, t_from=0),
    dict(t=np.linspace(0, 1, 5), v=np.zeros(4), level=0.5, t_from=0),
    dict(t=np.linspace(0, 1, 5), v=np.zeros(5), level=0.5, t_from=2.0),
    dict(t=np.linspace(0, 1, 5), v=np.zeros(5), level=None, t_from=0),
])
def test_crossings_bad_input(bad):
    with pytest.raises(EventError):
        count_crossings(**bad)


def test_final_difference_picks_worst_both_orders():
    a = {"v(x)": np.array([0.0, 1.0]), "v(y)": np.array([0.0, 0.5])}
    b = {"v(x)": np.array([1.8, 1.003]), "v(y)": np.array([1.8, 0.52])}
    d, n = final_difference(a, b, ["v(x)", "v(y)"])
    assert d == pytest.approx(0.02) and n == "v(y)"
    d, n = final_difference(b, a, ["v(y)", "v(x)"])
    assert d == pytest.approx(0.02) and n == "v(y)"
    # the sign of a difference does not matter, and the last sample is the one compared
    d, n = final_difference({"v(x)": np.array([5.0, -0.01])}, {"v(x)": np.array([0.0, 0.03])}, ["v(x)"])
    assert d == pytest.approx(0.04)


def test_final_difference_missing_or_empty():
    a = {"v(x)": np.array([0.0, 1.0])}
    with pytest.raises(EventError):
        final_difference(a, {}, ["v(x)"])
    with pytest.raises(EventError):
        final_difference(a, a, [])
    with pytest.raises(EventError):
        final_difference(a, {"v(x)": np.array([0.0, np.nan])}, ["v(x)"])
