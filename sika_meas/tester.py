"""The tester procedure's decisions (architecture, section "Tester procedure").

A pure state machine: it never simulates, it says what to do next and judges
the measurements it is given. The tester command bench drives it, running
each pass on the whole circuit.

A pass always starts from EN low (at least 1 us), then EN high with the
feedback gate closed, 5 us wait, and Vos(0) measured as the mean of
V(OUT) - V(IN+) over a 10 us window (pass_timing). A "shift" pass then
opens the gate, drives IN-, clocks ENTER, the code and EXIT, releases IN-,
closes the gate, waits 5 us and measures Vos(code). A "measure0" pass stops
after Vos(0). Each pass also reports vdiff, the largest |V(IN-) - V(OUT)| in
its measurement windows, which is near zero when the gate is closed and IN- is
released.

Decisions:
  1. measure0. If |Vos(0)| > 15.5 s_nom: reject (offset beyond the range). The
     part's own step is not known yet, so the nominal step (the datasheet's
     typical step at 27 C) sets the range here.
  2. c1 = first_code(Vos(0), s_nom); shift c1. The part's step
     s = (Vos(c1) - Vos(0)) / c1, both from this pass. If s is not within 200
     to 450 uV (a code that did not take, an aborted shift, a wrong-sign step):
     retry the pass. Once s is good: if |Vos(0)| > 15.5 s, reject (the part's
     own range); if |Vos(c1)| <= s/2, accept c1.
  3. Else c2 = second_code(c1, Vos(c1), s). If c2 = 0, a measure0 pass gives
     the final Vos(0).
     Else shift c2; its step (Vos(c2) - Vos(0)) / c2 must also be within 200
     to 450 uV (or the pass is retried), then accept c2.
  The final figure is |Vos(final code)| from the last pass.

Retries: a pass is retried from EN low when its step is out of range or when
vdiff > vdiff_max (a driver left on IN-, so the readings are not the part's
offset). The procedure allows max_retries (2) retries in all; one more failed
pass rejects the part. vdiff_max defaults to 50 uV: with the gate closed and
IN- released, the gate carries only leakage (pA through at most 2 kohm, nV),
while a driver left on IN- pulls IN- away from OUT by tens to hundreds of mV;
and since Vos is read with the loop closed through IN-, a vdiff error moves
Vos by about the same amount, so the bound is held to a quarter of the
smallest step (200 uV).

Consistency: every valid Vos(0) of the part must agree within vos0_repeat_max
(100 uV): a larger spread means the bench is not measuring the same part (a
different seed, a lost state), and ReproducibilityError is raised rather than
a decision made. Each reading carries the buffer's own noise: two Vos(0)
readings over 10 us windows differ by 13 to 19 uV rms over the corners (model
bench, an estimate from .noise), so the band lies more than five sigma out and
stops no part on noise alone.
"""

from dataclasses import dataclass, field
from typing import List, Optional

from .common import MeasureError, finite_number
from .pattern import shift_bits
from .trim import first_code, part_step, second_code, step_ok

RANGE_STEPS = 15.5  # a part whose |Vos(0)| exceeds this many steps cannot be trimmed
DEFAULT_VDIFF_MAX = 50e-6  # V
DEFAULT_REPEAT_MAX = 100e-6  # V
DEFAULT_MAX_RETRIES = 2

# pass timing
T_EN = 1e-6          # EN low before each pass
T_WAIT = 5e-6        # settling before each measurement
T_WIN = 10e-6        # measurement window
PERIOD = 100e-9      # tester clock: 10 MHz, the fastest the controller is rated for
T_EDGE = 2e-9        # IN+/IN- edges of the tester's drivers
T_GUARD = 50e-9      # gate open -> IN- driven -> pattern; pattern end -> IN- released -> gate closed


@dataclass(frozen=True)
class Timing:
    """The instants of one pass from the start of its EN-low time (seconds); the shift fields
    are None for a measure0 pass."""

    win0: tuple
    t_open: float = None
    t_drive: float = None
    t0: float = None
    t_end: float = None
    t_release: float = None
    t_close: float = None
    win1: tuple = None

    @property
    def end(self):
        """The end of the pass's last window, where the next pass's EN-low time can start."""
        return (self.win1 or self.win0)[1]


def pass_timing(code, nbits=None, t_win=T_WIN):
    """Instants of a pass: measure0 for code 0, else a shift of nbits (default 37)."""
    if isinstance(code, bool) or not isinstance(code, int) or not -15 <= code <= 15:
        raise ValueError(f"code {code!r} is not an integer in -15..15")
    if not t_win > 0:
        raise ValueError(f"window {t_win!r} s is not a positive time")
    w0 = (T_EN + T_WAIT, T_EN + T_WAIT + t_win)
    if code == 0:
        return Timing(w0)
    n = len(shift_bits(code)) if nbits is None else nbits
    t_open = w0[1]
    t_drive = t_open + T_GUARD
    t0 = t_drive + T_GUARD
    t_end = t0 + n * PERIOD + T_EDGE          # IN+ and IN- back at their idle level
    t_release = t_end + T_GUARD
    t_close = t_release + T_GUARD
    w1 = (t_close + T_WAIT, t_close + T_WAIT + t_win)
    return Timing(w0, t_open, t_drive, t0, t_end, t_release, t_close, w1)


class TesterError(MeasureError):
    """The procedure was driven wrongly or given an unusable measurement."""


class ReproducibilityError(TesterError):
    """Two Vos(0) readings of the same part disagree: the bench measures a different part."""


@dataclass(frozen=True)
class Action:
    """What to do next: kind is "measure0", "shift", "accept" or "reject"."""

    kind: str
    code: Optional[int] = None
    reason: str = ""


@dataclass(frozen=True)
class Pass:
    """One EN-low-to-measure pass as recorded."""

    kind: str  # "measure0" or "shift"
    code: int  # the code shifted in (0 for a measure0 pass)
    vos0: float
    vos_code: float  # Vos(code); equals vos0 for a measure0 pass
    vdiff: float  # largest |V(IN-) - V(OUT)| in the pass's measurement windows
    valid: bool  # False when vdiff exceeded the bound
    step: Optional[float]  # the step measured by a shift pass
    note: str


@dataclass
class ProcedureResult:
    accepted: bool
    code: Optional[int]  # final code (None when rejected)
    vos_final: Optional[float]  # |Vos(final code)| in volts (None when rejected)
    reason: str
    step: Optional[float]  # the part's step from the c1 pass, if measured
    retries: int
    passes: List[Pass] = field(default_factory=list)


class TesterProcedure:
    """State machine of the tester procedure; see the module's text."""

    def __init__(self, s_nom, vdiff_max=DEFAULT_VDIFF_MAX, vos0_repeat_max=DEFAULT_REPEAT_MAX,
                 max_retries=DEFAULT_MAX_RETRIES):
        self.s_nom = finite_number(s_nom, "s_nom", TesterError)
        if not step_ok(self.s_nom):
            raise TesterError(f"s_nom = {self.s_nom!r} V is not a step the specification allows")
        self.vdiff_max = finite_number(vdiff_max, "vdiff_max", TesterError)
        self.vos0_repeat_max = finite_number(vos0_repeat_max, "vos0_repeat_max", TesterError)
        if not self.vdiff_max > 0 or not self.vos0_repeat_max > 0:
            raise TesterError("vdiff_max and vos0_repeat_max must be positive")
        if isinstance(max_retries, bool) or not isinstance(max_retries, int) or max_retries < 0:
            raise TesterError(f"max_retries must be a non-negative integer, got {max_retries!r}")
        self.max_retries = max_retries
        self.passes: List[Pass] = []
        self.retries = 0
        self.step: Optional[float] = None  # the part's step (from the c1 pass)
        self._vos0_seen: List[float] = []
        self._stage = "p1"  # p1, c1, c2, done
        self._c1: Optional[int] = None
        self._c2: Optional[int] = None
        self._action = Action("measure0", 0, "step 1: EN low, EN high, measure Vos(0)")

    # -- driving -----------------------------------------------------------
    @property
    def done(self):
        return self._stage == "done"

    def next_action(self):
        """The next thing to do (the same action until record() is called)."""
        return self._action

    def record(self, vos0, vos_code=None, vdiff=None):
        """Record the measurements of the pass that next_action() asked for.

        vos0: Vos(0) of the pass. vos_code: Vos(code) after the shift (required
        for a shift pass; for a measure0 pass None or a second Vos(0) reading).
        vdiff: largest |V(IN-) - V(OUT)| in the pass's measurement windows, a
        number or a sequence of numbers (the worst is taken); required.
        """
        if self.done:
            raise TesterError("the procedure is finished; nothing more to record")
        act = self._action
        vos0 = finite_number(vos0, "Vos(0)", TesterError)
        if act.kind == "shift":
            vos_code = finite_number(vos_code, f"Vos({act.code})", TesterError)
        elif vos_code is None:
            vos_code = vos0
        else:
            vos_code = finite_number(vos_code, "second Vos(0) reading", TesterError)
        vd = _worst_abs(vdiff)
        valid = vd <= self.vdiff_max

        step = None
        note = ""
        if not valid:
            note = (f"|V(IN-) - V(OUT)| = {vd * 1e6:.1f} uV > {self.vdiff_max * 1e6:.1f} uV: "
                    "IN- not released (driver left on IN-?); readings discarded")
        else:
            readings = [vos0] + ([vos_code] if act.kind == "measure0" else [])
            self._check_repeat(readings)
        if valid and act.kind == "shift":
            step = part_step(vos0, vos_code, act.code)
        self.passes.append(Pass(act.kind, act.code, vos0, vos_code, vd, valid, step, note))

        if not valid:
            self._retry(note)
            return
        if self._stage == "p1":
            self._after_p1(vos0)
        elif self._stage == "c1":
            self._after_c1(vos0, vos_code, step)
        elif self._stage == "c2":
            self._after_c2(vos0, vos_code, step)

    def result(self):
        """The outcome, once next_action() is accept or reject."""
        if not self.done:
            raise TesterError("the procedure has not finished")
        act = self._action
        accepted = act.kind == "accept"
        vos_final = abs(self.passes[-1].vos_code) if accepted else None
        return ProcedureResult(accepted, act.code if accepted else None, vos_final, act.reason,
                               self.step, self.retries, list(self.passes))

    # -- decisions ----------------------------------------------------------
    def _check_repeat(self, readings):
        seen = self._vos0_seen + readings
        spread = max(seen) - min(seen)
        if spread > self.vos0_repeat_max:
            raise ReproducibilityError(
                f"Vos(0) readings of one part differ by {spread * 1e6:.1f} uV "
                f"(> {self.vos0_repeat_max * 1e6:.1f} uV): {[round(x * 1e6, 1) for x in seen]} uV; "
                "the bench is not measuring the same part"
            )
        self._vos0_seen = seen

    def _retry(self, why):
        if self.retries >= self.max_retries:
            self._finish("reject", None, f"{why}; no retry left ({self.max_retries} used)")
            return
        self.retries += 1
        act = self._action
        self._action = Action(act.kind, act.code, f"retry {self.retries} from EN low: {why}")

    def _finish(self, kind, code, reason):
        self._stage = "done"
        self._action = Action(kind, code, reason)

    def _after_p1(self, vos0):
        limit = RANGE_STEPS * self.s_nom
        if abs(vos0) > limit:
            self._finish("reject", None,
                         f"offset beyond the range: |Vos(0)| = {abs(vos0) * 1e6:.1f} uV > "
                         f"15.5 s_nom = {limit * 1e6:.1f} uV")
            return
        self._c1 = first_code(vos0, self.s_nom)
        self._stage = "c1"
        self._action = Action("shift", self._c1, f"step 2: shift c1 = {self._c1}, measure Vos(c1)")

    def _after_c1(self, vos0, vos_c1, s):
        c1 = self._c1
        if not step_ok(s):
            self._retry(f"step {s * 1e6:.1f} uV at c1 = {c1} is outside 200..450 uV "
                        "(code did not take, aborted shift or wrong sign)")
            return
        self.step = s
        if abs(vos0) > RANGE_STEPS * s:
            self._finish("reject", None,
                         f"offset beyond the range: |Vos(0)| = {abs(vos0) * 1e6:.1f} uV > "
                         f"15.5 s = {RANGE_STEPS * s * 1e6:.1f} uV (the part's step)")
            return
        if abs(vos_c1) <= s / 2:
            self._finish("accept", c1, f"|Vos(c1)| <= s/2 at c1 = {c1}")
            return
        # |Vos(c1)| > s/2 moves the code by at least one; with |Vos(0)| <= 15.5 s the
        # clamp cannot bring c2 back to c1.
        c2 = second_code(c1, vos_c1, s)
        self._c2 = c2
        self._stage = "c2"
        if c2 == 0:
            self._action = Action("measure0", 0, "c2 = 0: nothing to shift; EN low, measure Vos(0)")
        else:
            self._action = Action("shift", c2, f"step 3: shift c2 = {c2}, measure Vos(c2)")

    def _after_c2(self, vos0, vos_c2, s2):
        c2 = self._c2
        if c2 != 0 and not step_ok(s2):
            self._retry(f"step {s2 * 1e6:.1f} uV at c2 = {c2} is outside 200..450 uV "
                        "(code did not take, aborted shift or wrong sign)")
            return
        self._finish("accept", c2, f"second code c2 = {c2}")


def _worst_abs(vdiff):
    if vdiff is None:
        raise TesterError("vdiff (|V(IN-) - V(OUT)| in the measurement windows) is missing")
    if isinstance(vdiff, (list, tuple)):
        if not vdiff:
            raise TesterError("vdiff is an empty sequence")
        return max(abs(finite_number(x, "vdiff", TesterError)) for x in vdiff)
    return abs(finite_number(vdiff, "vdiff", TesterError))


def run_procedure(measure_fn, s_nom, **options):
    """Run the whole procedure with measure_fn(code) -> (vos0, vos_code, vdiff).

    measure_fn runs one pass from EN low: Vos(0), then for code != 0 the shift
    and Vos(code); for code 0 it returns vos_code None (or a second Vos(0)).
    options go to TesterProcedure. Returns a ProcedureResult.
    """
    proc = TesterProcedure(s_nom, **options)
    limit = 4 + proc.max_retries  # p1, c1, c2 and the retries; more means a bug here
    for _ in range(limit + 1):
        act = proc.next_action()
        if act.kind in ("accept", "reject"):
            return proc.result()
        out = measure_fn(act.code)
        try:
            vos0, vos_code, vdiff = out
        except (TypeError, ValueError):
            raise TesterError(f"measure_fn({act.code}) returned {out!r}, "
                              "not (vos0, vos_code, vdiff)") from None
        proc.record(vos0, vos_code, vdiff)
    raise TesterError(f"procedure did not finish within {limit} passes")


__all__ = ["Action", "Pass", "ProcedureResult", "ReproducibilityError", "TesterError",
           "TesterProcedure", "Timing", "pass_timing", "run_procedure"]
