"""Tests of sika_meas.pattern: keys, the 37-bit shift, PWL sources and their decoding."""

import numpy as np
import pytest

from sika_meas import pattern
from sika_meas.pattern import ENTER, EXIT, PatternError, decode_pwl, parse_pwl, shift_bits, word_bits

make_pwl = pattern.tester_pwl  # not imported by name: pytest collects names starting "test"

VDD, P, TE, T0 = 1.8, 100e-9, 5e-9, 2e-6


def test_keys():
    assert word_bits(ENTER) == [1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    assert word_bits(EXIT) == [0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1]


@pytest.mark.parametrize("code,mid", [
    (0, [0, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1]), (-5, [1, 0, 1, 0, 1]),
    (12, [0, 1, 1, 0, 0]), (-15, [1, 1, 1, 1, 1]),
])
def test_shift_bits(code, mid):
    b = shift_bits(code)
    assert len(b) == 37
    assert b[:16] == word_bits(ENTER) and b[21:] == word_bits(EXIT) and b[16:21] == mid


@pytest.mark.parametrize("code", [-15, -5, 0, 1, 7, 15])
@pytest.mark.parametrize("idle", [0.0, 0.2, VDD / 2, VDD - 0.15, VDD])
def test_pwl_decodes_to_the_bits(code, idle):
    bits = shift_bits(code)
    inp, inn = make_pwl(bits, T0, P, VDD, TE, idle)
    assert decode_pwl(inp, inn, VDD) == bits


def test_pwl_timing():
    bits = shift_bits(-6)
    inp, inn = make_pwl(bits, T0, P, VDD, TE, VDD / 2)
    ti, vi = parse_pwl(inp)
    tn, vn = parse_pwl(inn)
    # idle before t0, idle after the last bit
    assert vi[0] == vi[1] == VDD / 2 and ti[1] == pytest.approx(T0) and vi[-1] == VDD / 2
    assert vn[0] == VDD / 2 and vn[-1] == VDD / 2
    assert ti[-1] == pytest.approx(T0 + 37 * P + TE)
    # rising edges start half a period into each bit, falling edges at each bit's start
    rise = ti[:-1][(vi[:-1] == 0) & (vi[1:] == VDD)]
    fall = ti[:-1][(vi[:-1] == VDD) & (vi[1:] == 0)]
    assert np.allclose(rise, T0 + P / 2 + P * np.arange(37), rtol=0, atol=1e-15)
    assert np.allclose(fall, T0 + P + P * np.arange(36), rtol=0, atol=1e-15)
    # high and low last P/2 between mid-level crossings; edges take TE
    assert np.all(np.isclose(ti[np.searchsorted(ti, rise) + 1] - rise, TE))
    # data changes start only at t0 and at falling edges of IN+
    change = tn[:-1][np.diff(vn) != 0]
    starts = set(np.round(np.concatenate(([T0], fall, [T0 + 37 * P])) / 1e-12).astype(int))
    assert set(np.round(change / 1e-12).astype(int)) <= starts


@pytest.mark.parametrize("shift", [P / 2, -P / 2, P / 2 - TE, 35e-9])
def test_data_on_the_wrong_edge_is_caught(shift):
    """IN- moved so that it changes at (or too near) the rising edges: decoding must fail."""
    bits = shift_bits(-6)
    inp, inn = make_pwl(bits, T0, P, VDD, TE, VDD / 2)
    tn, vn = parse_pwl(inn)
    tn = np.concatenate(([0.0], tn[1:] + shift))
    moved = " ".join(f"{t:.12g} {v:.12g}" for t, v in zip(tn, vn))
    with pytest.raises(PatternError):
        decode_pwl(inp, moved, VDD)


def test_late_data_within_setup_still_decodes():
    bits = shift_bits(-6)
    inp, inn = make_pwl(bits, T0, P, VDD, TE, VDD / 2)
    tn, vn = parse_pwl(inn)
    tn = np.concatenate(([0.0], tn[1:] + 15e-9))  # data 15 ns after the falling edge: 30 ns setup
    moved = " ".join(f"{t:.12g} {v:.12g}" for t, v in zip(tn, vn))
    assert decode_pwl(inp, moved, VDD) == bits


def test_swapped_clock_and_data_is_caught():
    inp, inn = make_pwl(shift_bits(3), T0, P, VDD, TE, VDD / 2)
    with pytest.raises(PatternError):
        decode_pwl(inn, inp, VDD)


@pytest.mark.parametrize("kw", [
    dict(period=80e-9),           # 12.5 MHz, 40 ns high and low: faster than 10 MHz
    dict(period=99e-9),
    dict(t_edge=0.0), dict(t_edge=30e-9), dict(t0=0.0), dict(vin_idle=2.0), dict(vdd=0.0),
    dict(period=float("nan")),
])
def test_bad_timing_raises(kw):
    args = dict(t0=T0, period=P, vdd=VDD, t_edge=TE, vin_idle=VDD / 2)
    args.update(kw)
    with pytest.raises(ValueError):
        make_pwl(shift_bits(1), **args)


def test_ten_mhz_is_allowed():
    make_pwl(shift_bits(1), T0, 100e-9, VDD, 25e-9, 0.0)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0, None]])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        make_pwl(bits, T0, P, VDD, TE, 0.0)


@pytest.mark.parametrize("text", ["", "0 1 2", "0 0 1e-9 x", "0 0 1e-9 1 1e-9 0", None])
def test_garbled_pwl(text):
    with pytest.raises(PatternError):
        decode_pwl(text, "0 0 1 0", VDD)


def test_flat_clock_has_no_bits():
    with pytest.raises(PatternError, match="never rises"):
        decode_pwl("0 0 1e-6 0", "0 0 1e-6 0", VDD)
