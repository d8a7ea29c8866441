"""Tests of sika_meas.trim: pins, rounding, clamping, the two codes and the step window."""

import numpy as np
import pytest

from sika_meas.trim import (TrimError, code_to_pins, first_code, part_step, pins_to_code,
                            round_half_away, second_code, step_ok)

S = 2.0 ** -12  # 244.140625 uV: exact in binary, so k.5 steps are exact halves


@pytest.mark.parametrize("x,want", [
    (0.5, 1), (-0.5, -1), (1.5, 2), (-1.5, -2), (2.5, 3), (-2.5, -3),
    (0.49, 0), (-0.49, 0), (0.0, 0), (14.51, 15), (-7.2, -7),
])
def test_round_half_away(x, want):
    assert round_half_away(x) == want


@pytest.mark.parametrize("c,pins", [
    (0, (0, 0, 0, 0, 0)), (5, (0, 0, 1, 0, 1)), (-5, (1, 0, 1, 0, 1)),
    (8, (0, 1, 0, 0, 0)), (-1, (1, 0, 0, 0, 1)), (15, (0, 1, 1, 1, 1)), (-15, (1, 1, 1, 1, 1)),
])
def test_code_to_pins(c, pins):
    assert code_to_pins(c) == pins
    assert pins_to_code(*pins) == c


def test_all_codes_round_trip_and_minus_zero():
    assert [pins_to_code(*code_to_pins(c)) for c in range(-15, 16)] == list(range(-15, 16))
    assert pins_to_code(1, 0, 0, 0, 0) == 0  # -0 is +0
    assert code_to_pins(np.int64(-3)) == (1, 0, 0, 1, 1)


@pytest.mark.parametrize("c", [16, -16, 1.5, "3", None, True])
def test_bad_codes(c):
    with pytest.raises(TrimError):
        code_to_pins(c)


@pytest.mark.parametrize("pins", [(2, 0, 0, 0, 0), (0, 0, 0, 0, -1), (0, 0, None, 0, 0)])
def test_bad_pins(pins):
    with pytest.raises(TrimError):
        pins_to_code(*pins)


@pytest.mark.parametrize("vos0,want", [
    (-0.5 * S, 1), (0.5 * S, -1),        # halves round away from zero
    (-1.5 * S, 2), (1.5 * S, -2),
    (2.5 * S, -3), (-2.5 * S, 3),
    (-1.49 * S, 1), (1.49 * S, -1),
    (0.0, 1), (0.2 * S, 1), (-0.2 * S, 1),  # rounds to 0: +1 so the step can be measured
    (-20 * S, 15), (20 * S, -15),          # clamped
    (-15.4 * S, 15), (15.4 * S, -15),
    (900e-6, -4), (-900e-6, 4),            # a positive offset needs a negative code
])
def test_first_code(vos0, want):
    assert first_code(vos0, S) == want


def test_first_code_uses_s_nom():
    assert first_code(-1.2e-3, 300e-6) == 4
    assert first_code(-1.2e-3, 600e-6) == 2


@pytest.mark.parametrize("args", [(float("nan"), S), (None, S), (1e-3, 0.0), (1e-3, -S)])
def test_first_code_bad_inputs(args):
    with pytest.raises(TrimError):
        first_code(*args)


def test_part_step():
    assert part_step(900e-6, -300e-6, -4) == pytest.approx(300e-6, rel=1e-12)
    assert part_step(-900e-6, 300e-6, 4) == pytest.approx(300e-6, rel=1e-12)
    assert part_step(-900e-6, -2.1e-3, 4) == pytest.approx(-300e-6, rel=1e-12)  # wrong sign
    assert part_step(100e-6, 100e-6, 1) == 0.0  # a code that did not take


@pytest.mark.parametrize("args", [(1e-3, 0.0, 0), (1e-3, float("nan"), 3), (1e-3, 0.0, 16)])
def test_part_step_bad(args):
    with pytest.raises(TrimError):
        part_step(*args)


@pytest.mark.parametrize("c1,vos_c1,want", [
    (-3, 400e-6, -4),          # -3 + round(-1.33)
    (-3, -400e-6, -2),
    (4, -0.5 * S, 5),          # half away from zero
    (4, 0.5 * S, 3),
    (4, 2.5 * S, 1),
    (1, 1.0 * S, 0),           # 0 is allowed for the second code
    (14, -3 * S, 15),          # clamped
    (-14, 3 * S, -15),
])
def test_second_code(c1, vos_c1, want):
    s = 400e-6 if abs(vos_c1) == 400e-6 else S
    assert second_code(c1, vos_c1, s) == want


def test_second_code_uses_the_part_step():
    assert second_code(0 + 5, 1.2e-3, 300e-6) == 1
    assert second_code(5, 1.2e-3, 400e-6) == 2


@pytest.mark.parametrize("s", [0.0, -300e-6, float("nan")])
def test_second_code_bad_step(s):
    with pytest.raises(TrimError):
        second_code(3, 400e-6, s)


@pytest.mark.parametrize("s,ok", [
    (200e-6, True), (450e-6, True), (310e-6, True),
    (199.9e-6, False), (450.1e-6, False), (0.0, False), (-300e-6, False), (900e-6, False),
])
def test_step_ok(s, ok):
    assert step_ok(s) is ok


def test_step_ok_nan_raises():
    with pytest.raises(TrimError):
        step_ok(float("nan"))
