"""Tests of sika_meas.tester: the tester procedure's decisions on simulated parts."""

import pytest

from sika_meas import tester

S_NOM = 310e-6
# Not imported by name: pytest would collect classes whose names start with "Test".
Procedure = tester.TesterProcedure
ProcError = tester.TesterError
ReproducibilityError = tester.ReproducibilityError


class Part:
    """A part with offset vos0 and a step per code; faults[i] changes its i-th pass.

    A fault is a dict: take=False (the code did not take: Vos(code) = Vos(0)),
    vdiff=V (|V(IN-) - V(OUT)| in the pass), vos0=V (a different Vos(0) reading).
    """

    def __init__(self, vos0, step, faults=None):
        self.vos0, self.step, self.faults = vos0, step, faults or {}
        self.calls = []

    def __call__(self, code):
        f = self.faults.get(len(self.calls), {})
        self.calls.append(code)
        v0 = f.get("vos0", self.vos0)
        if code == 0:
            return v0, None, f.get("vdiff", 1e-9)
        vc = v0 if f.get("take") is False else v0 + self.step * code
        return v0, vc, f.get("vdiff", 1e-9)


def run(part, **kw):
    return tester.run_procedure(part, S_NOM, **kw)


def test_accept_at_c1():
    part = Part(-1.2e-3, 300e-6)
    r = run(part)
    assert part.calls == [0, 4]  # round(1.2 mV / 310 uV = 3.87) = 4
    assert r.accepted and r.code == 4 and r.retries == 0
    assert r.vos_final == pytest.approx(0.0, abs=1e-12)
    assert r.step == pytest.approx(300e-6)


def test_needs_c2():
    part = Part(-3.05e-3, 400e-6)
    r = run(part)
    # c1 = round(9.84) = 10; Vos(10) = +0.95 mV > s/2; c2 = 10 + round(-2.375) = 8
    assert part.calls == [0, 10, 8]
    assert r.accepted and r.code == 8
    assert r.vos_final == pytest.approx(150e-6, abs=1e-12)
    assert [p.kind for p in r.passes] == ["measure0", "shift", "shift"]


@pytest.mark.parametrize("vos0,calls,final", [
    (-1.04e-3, [0, 3], 140e-6),      # Vos(3) = -140 uV: within s/2 = 150 uV, accepted
    (-1.07e-3, [0, 3, 4], 130e-6),   # Vos(3) = -170 uV: beyond s/2 though within s, so c2 = 4
])
def test_half_step_acceptance(vos0, calls, final):
    part = Part(vos0, 300e-6)
    r = run(part)
    assert part.calls == calls and r.accepted
    assert r.vos_final == pytest.approx(final, abs=1e-12)


def test_positive_offset_gets_negative_code():
    r = run(Part(+1.2e-3, 300e-6))
    assert r.accepted and r.code == -4


def test_c1_rounds_to_zero_then_c2_is_zero():
    part = Part(+100e-6, 300e-6)
    r = run(part)
    # c1 would be 0: +1 instead; Vos(1) = 400 uV > 150 uV; c2 = 1 + round(-1.33) = 0
    assert part.calls == [0, 1, 0]
    assert r.accepted and r.code == 0 and r.step == pytest.approx(300e-6)
    assert r.vos_final == pytest.approx(100e-6)
    assert [p.kind for p in r.passes] == ["measure0", "shift", "measure0"]


@pytest.mark.parametrize("vos0", [15.6 * S_NOM, -15.6 * S_NOM, 40e-3])
def test_offset_beyond_range_rejected_at_once(vos0):
    part = Part(vos0, S_NOM)
    r = run(part)
    assert not r.accepted and r.code is None and r.vos_final is None
    assert "beyond the range" in r.reason and part.calls == [0]


def test_just_inside_the_range_is_trimmed():
    r = run(Part(-15.4 * S_NOM, S_NOM))
    assert r.accepted and r.code == 15


def test_beyond_the_parts_own_range_rejected():
    # 4.77 mV is within 15.5 s_nom (4.81 mV) but beyond 15.5 x the part's 250 uV (3.88 mV)
    part = Part(-15.4 * S_NOM, 250e-6)
    r = run(part)
    assert not r.accepted and "part's step" in r.reason and part.calls == [0, 15]


def test_aborted_shift_then_retry():
    part = Part(-1.2e-3, 300e-6, faults={1: {"take": False}})
    r = run(part)
    assert part.calls == [0, 4, 4]
    assert r.accepted and r.code == 4 and r.retries == 1
    assert r.passes[1].step == 0.0 and r.passes[2].step == pytest.approx(300e-6)


def test_code_that_did_not_take_is_rejected():
    part = Part(-1.2e-3, 300e-6, faults={i: {"take": False} for i in (1, 2, 3)})
    r = run(part)
    assert part.calls == [0, 4, 4, 4]
    assert not r.accepted and r.retries == 2 and "outside 200..450 uV" in r.reason


@pytest.mark.parametrize("step", [-300e-6, 150e-6, 600e-6])
def test_wrong_sign_or_size_of_step_rejected(step):
    part = Part(-1.2e-3, step)
    r = run(part)
    assert not r.accepted and len(part.calls) == 4 and "outside" in r.reason


def test_c2_that_did_not_take_is_retried():
    part = Part(-3.05e-3, 400e-6, faults={2: {"take": False}})
    r = run(part)
    assert part.calls == [0, 10, 8, 8]
    assert r.accepted and r.code == 8 and r.retries == 1


@pytest.mark.parametrize("at", [0, 1])
def test_driver_left_on_inn_flagged_and_retried(at):
    part = Part(-1.2e-3, 300e-6, faults={at: {"vdiff": 0.35, "vos0": 20e-3}})
    r = run(part)
    assert r.accepted and r.code == 4 and r.retries == 1
    bad = r.passes[at]
    assert not bad.valid and "IN-" in bad.note and bad.step is None
    assert all(p.valid for i, p in enumerate(r.passes) if i != at)


@pytest.mark.parametrize("vdiff", [(0.0, 0.2), (0.2, 0.0), (-0.2, 0.0), -0.2])
def test_driver_flag_takes_the_worst_window(vdiff):
    proc = Procedure(S_NOM)
    proc.record(-1.2e-3, None, vdiff)
    assert not proc.passes[0].valid and proc.retries == 1
    assert proc.next_action().kind == "measure0"


def test_driver_bound():
    proc = Procedure(S_NOM)
    proc.record(-1.2e-3, None, 49e-6)
    assert proc.passes[0].valid
    proc = Procedure(S_NOM)
    proc.record(-1.2e-3, None, 51e-6)
    assert not proc.passes[0].valid


def test_driver_never_released_rejects():
    part = Part(-1.2e-3, 300e-6, faults={i: {"vdiff": 0.35} for i in range(5)})
    r = run(part)
    assert not r.accepted and "IN-" in r.reason and len(part.calls) == 3


def test_retries_are_counted_over_the_whole_procedure():
    faults = {0: {"vdiff": 0.35}, 2: {"take": False}, 3: {"take": False}}
    part = Part(-1.2e-3, 300e-6, faults=faults)
    r = run(part)
    assert not r.accepted and r.retries == 2 and part.calls == [0, 0, 4, 4]


@pytest.mark.parametrize("first,later", [(-1.2e-3, -1.095e-3), (-1.095e-3, -1.2e-3)])
def test_vos0_must_repeat(first, later):
    part = Part(later, 300e-6, faults={0: {"vos0": first}})
    with pytest.raises(ReproducibilityError):
        run(part)


@pytest.mark.parametrize("spread", [95e-6, -95e-6])
def test_vos0_spread_within_the_band_is_fine(spread):
    part = Part(-1.2e-3, 300e-6, faults={0: {"vos0": -1.2e-3 + spread}})
    assert run(part).accepted


def test_vos0_band_is_100_uv():
    assert tester.DEFAULT_REPEAT_MAX == pytest.approx(100e-6)
    part = Part(-1.2e-3, 300e-6, faults={0: {"vos0": -1.2e-3 + 60e-6}})
    with pytest.raises(ReproducibilityError):
        run(part, vos0_repeat_max=50e-6)


def test_next_action_is_stable_until_record():
    proc = Procedure(S_NOM)
    a = proc.next_action()
    assert a == proc.next_action() and a.kind == "measure0"
    proc.record(-1.2e-3, None, 0.0)
    a = proc.next_action()
    assert (a.kind, a.code) == ("shift", 4)
    proc.record(-1.2e-3, 0.0, 0.0)
    assert proc.done and proc.next_action().kind == "accept"
    with pytest.raises(ProcError):
        proc.record(-1.2e-3, 0.0, 0.0)


# ---- inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("args", [
    (None, None, 0.0), (float("nan"), None, 0.0), (-1.2e-3, None, None),
    (-1.2e-3, None, float("nan")), (-1.2e-3, None, ()), ("x", None, 0.0),
])
def test_missing_or_garbled_measurement(args):
    with pytest.raises(ProcError):
        Procedure(S_NOM).record(*args)


def test_shift_pass_needs_vos_code():
    proc = Procedure(S_NOM)
    proc.record(-1.2e-3, None, 0.0)
    with pytest.raises(ProcError):
        proc.record(-1.2e-3, None, 0.0)


def test_bad_measure_fn():
    with pytest.raises(ProcError):
        tester.run_procedure(lambda code: (-1.2e-3, None), S_NOM)
    with pytest.raises(ProcError):
        tester.run_procedure(lambda code: None, S_NOM)


def test_result_before_the_end():
    with pytest.raises(ProcError):
        Procedure(S_NOM).result()


@pytest.mark.parametrize("s_nom", [0.0, 1e-3, float("nan"), None])
def test_bad_nominal_step(s_nom):
    with pytest.raises(ProcError):
        Procedure(s_nom)
