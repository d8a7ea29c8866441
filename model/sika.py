"""Behavioural model of the sika-rail buffer, one function a quantity."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from sika_meas.common import MeasureError  # noqa: E402
from sika_meas.tester import T_WIN, ReproducibilityError, pass_timing, run_procedure  # noqa: E402
from sika_meas.trim import NOMINAL_STEP  # noqa: E402

BITS = (1, 2, 4, 8)
BAND = 1e-3          # V, wake-up ends when OUT stays within 1 mV of its final value
LINE_BAND = 0.02     # a bias line is taken as settled within 2 % of its swing
TRIM_LIMIT = 250e-6  # V


class ModelError(MeasureError):
    """The model was given parameters it cannot use."""


# ---- offset and trim ---------------------------------------------------------------------

def step(i_lsb, gm):
    """Offset step per code: the DAC's unit current referred through the pair, I_lsb / gm."""
    return i_lsb / gm


def bits_of(c):
    m = abs(int(c))
    if m > 15:
        raise ModelError(f"code {c} is outside -15..+15")
    return [(m >> k) & 1 for k in range(4)]


def vos(c, vos0, s, bit_err=(0.0, 0.0, 0.0, 0.0)):
    """Vos(c) = Vos0 + sign(c) * s * sum over bits of b_k * 2^k * (1 + e_k)."""
    sign = -1.0 if c < 0 else 1.0
    return vos0 + sign * s * sum(b * w * (1.0 + e) for b, w, e in zip(bits_of(c), BITS, bit_err))


def bit_sigma(unit_sigma):
    """Relative sigma of each bit: 2^k independent units average their draws."""
    return [unit_sigma / math.sqrt(w) for w in BITS]


# ---- gain error ---------------------------------------------------------------------------

def gain_error(a0):
    """Closed-loop gain error of the follower, 1 / (1 + A0)."""
    return 1.0 / (1.0 + a0)


def follower_error(vin, vmid, a0, vos0=0.0):
    """OUT - IN with the load to VDD/2: Vos0 plus the load's pull, (VDD/2 - vin) / (1 + A0)."""
    return vos0 + (vmid - vin) * gain_error(a0)


# ---- small-signal settling and slew -------------------------------------------------------

def single_pole_settle(tau, band):
    """A single pole reaches the relative band after tau * ln(1 / band)."""
    return tau * math.log(1.0 / band)


def loop_gain(s, k, wz, wp, p2):
    """L(s) = k / s * (1 + s/wz) / (1 + s/wp) / (1 + s/p2): the Miller integrator, the
    pole-zero doublet of the folded stage and nulling resistor, and the output pole."""
    return k / s * (1 + s / wz) / (1 + s / wp) / (1 + s / p2)


def fit_loop(f, t_loop, f_c):
    """k, wz, wp, p2 (rad/s) of loop_gain fitted to a measured return ratio t_loop(f) with
    crossover f_c: k from the integrator's region (f_c/30 to f_c/10), then the doublet and
    the output pole by least squares of log T from f_c/30 to 3 f_c over a grid 5 % apart.
    The doublet's pole is taken as the lower of the two poles, which the fit alone cannot
    tell apart."""
    f = np.asarray(f, float)
    t_loop = np.asarray(t_loop, complex)
    w = 2 * np.pi * f
    low = (f >= f_c / 30) & (f <= f_c / 10)
    band = (f >= f_c / 30) & (f <= 3 * f_c)
    if low.sum() < 3 or band.sum() < 10:
        raise ModelError(f"the loop record does not cover f_c/30 to 3 f_c around {f_c} Hz")
    k = float(np.median(w[low] * np.abs(t_loop[low])))
    s = 1j * w[band]
    rest = t_loop[band] * s / k
    grid = 2 * np.pi * f_c * np.logspace(-2, 1.3, 160)
    best = (np.inf, None)
    for wz in grid:
        for wp in grid[grid >= wz]:
            shape = (1 + s / wz) / (1 + s / wp)
            poles = grid[grid >= wp]
            err = np.sum(np.abs(np.log(shape[None, :] / (1 + s[None, :] / poles[:, None]) / rest[None, :])) ** 2, axis=1)
            j = int(np.argmin(err))
            if err[j] < best[0]:
                best = (err[j], (wz, wp, poles[j]))
    wz, wp, p2 = best[1]
    return k, float(wz), float(wp), float(p2)


def slew_rate(i_slew, c_comp):
    """Slew rate of the Miller loop: the tail current into both compensation capacitors."""
    return i_slew / (2.0 * c_comp)


def respond(t, y0, target, loop, sr, t_start):
    """OUT against time for a target waveform: held at y0 until t_start, then the loop of
    loop_gain, its integrator limited to the slew rate: du/dt = clamp(k (target - y), +-sr),
    w = u / (1 + s/wp), x = w + (wp/wz) (u - w), dy/dt = p2 (x - y). sr may be a number or a
    waveform on t."""
    k, wz, wp, p2 = loop
    sr = np.broadcast_to(np.asarray(sr, float), t.shape)
    y = np.empty_like(t)
    u = w = yv = y0
    fastest = max(k, p2, wp * wp / wz)
    for i, ti in enumerate(t):
        if i and ti > t_start:
            dt = ti - t[i - 1]
            n = max(1, int(math.ceil(dt * fastest / 0.2)))
            h = dt / n
            for _ in range(n):
                u += min(max(k * (target[i] - yv), -sr[i]), sr[i]) * h
                w += wp * (u - w) * h
                yv += p2 * (w + wp / wz * (u - w) - yv) * h
        y[i] = yv
    return y


def settle_after(t, y, final, band, t0):
    """Time from t0 until y last enters |y - final| <= band."""
    out = np.nonzero(np.abs(y - final) > band)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i == len(t) - 1:
        raise ModelError("the model's output has not settled by the end of its time grid")
    return max(t[i + 1] - t0, 0.0)


# ---- bias lines ---------------------------------------------------------------------------

def line_ready(t, v, t0, band=LINE_BAND):
    """Time from t0 until a line last enters band x its swing around its final value."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i0 = int(np.searchsorted(t, t0))
    swing = abs(v[-1] - v[i0])
    out = np.nonzero(np.abs(v[i0:] - v[-1]) > band * swing)[0]
    if out.size == 0:
        return 0.0
    j = i0 + out[-1]
    return t[min(j + 1, len(t) - 1)] - t0


def turn_on(t, i_tail, t0):
    """Time from t0 until a tail current first reaches half its final value."""
    t = np.asarray(t, float)
    x = np.asarray(i_tail, float)
    i0 = int(np.searchsorted(t, t0))
    if not abs(x[-1] - x[i0]) > 0:
        raise ModelError("the tail never turns on")
    frac = (x - x[i0]) / (x[-1] - x[i0])
    on = np.nonzero(frac[i0:] >= 0.5)[0]
    if on.size == 0:
        raise ModelError("the tail never reaches half its final current")
    return t[i0 + on[0]] - t0


# ---- wake-up ------------------------------------------------------------------------------

def dac_line_time(p, corner, vin_key, c):
    """Time from EN until the DAC's share of the offset, (Vos(c) - Vos(0)) f(t), stays
    within 1 mV of its final value."""
    q = p[corner][vin_key]
    t = np.asarray(q["dac_t"], float)
    share = (q["vos"][str(c)] - q["vos"]["0"]) * (np.asarray(q["dac_f"], float) - 1.0)
    return settle_after(t, share, 0.0, BAND, 0.0)


def wake(p, corner, vin_key, c, t_end=4e-6):
    """Wake-up time (s) from EN rising to OUT within 1 mV, for code c and an input of the
    parameter file (vin_key "mid" or "low")."""
    t, y, final = wake_trace(p, corner, vin_key, c, t_end)
    # OUT is not driven before the signal path is biased, wherever the load holds it
    return max(settle_after(t, y, final, BAND, 0.0), p[corner]["t_bias"])


def wake_trace(p, corner, vin_key, c, t_end=4e-6):
    """The model's OUT after EN rises, with its final value.

    Bias and DAC line charging: the signal path starts when its slowest bias line has
    settled (t_bias); below the n-pair's floor the p-pair must first get its tail through the
    switch (t_p) and OUT waits at the floor. The DAC's share of the offset follows its line's
    charge fraction f(t). Then slew at the active tail's current over 2 Cc, and settling
    into 1 mV through the loop fitted to the loop bench's return ratio.
    """
    q = p[corner][vin_key]
    vin, vmid = q["vin"], p[corner]["vmid"]
    t = np.arange(0.0, t_end, 1e-9)
    vos_code = q["vos"][str(c)]
    dac = vos_code - q["vos"]["0"]
    f = np.interp(t, q["dac_t"], q["dac_f"])
    final = vin + vos_code
    target = vin + q["vos"]["0"] + dac * f
    i_n = np.interp(t, q["dac_t"], q["tail_n"])
    i_p = np.interp(t, q["dac_t"], q["tail_p"])
    if vin < q["floor"]:
        target = np.where(t < q["t_p"], np.maximum(target, q["floor"]), target)
        i_slew = np.where(t < q["t_p"], i_n, i_p)
    else:
        i_slew = i_n
    loop = (q["loop"]["k"], q["loop"]["wz"], q["loop"]["wp"], q["loop"]["p2"])
    y = respond(t, vmid, target, loop, slew_rate(i_slew, p[corner]["c_comp"]), p[corner]["t_bias"])
    return t, y, final


# ---- noise --------------------------------------------------------------------------------

def noise_rms(f, density, f_c):
    """Input-referred rms noise over the closed-loop band, the density integrated up to
    pi/2 f_c (the noise bandwidth of a single pole at f_c). An estimate from .noise."""
    f = np.asarray(f, float)
    d = np.asarray(density, float)
    top = math.pi / 2 * f_c
    keep = f <= top
    if keep.sum() < 2:
        raise ModelError("the noise record does not reach the loop's bandwidth")
    return math.sqrt(np.trapezoid(d[keep] ** 2, f[keep]))


def check_spectrum(f, density):
    """The frequencies and noise densities of a .noise record as arrays, or ModelError."""
    f = np.asarray(f, float)
    d = np.asarray(density, float)
    if f.ndim != 1 or f.shape != d.shape or f.size < 2:
        raise ModelError(f"a noise record needs two or more points with a density each, got {f.shape} and {d.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise ModelError("the noise record holds a value that is not a finite number")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ModelError("the noise record's frequencies are not positive and rising")
    if np.any(d <= 0):
        raise ModelError("the noise record holds a density that is not above zero")
    return f, d


def window_covariance(f, density, t_win, lag):
    """Covariance of the noise's means over two windows of t_win whose starts lie lag apart:
    the integral of S(f) sinc^2(pi f t_win) cos(2 pi f lag) over the record's band, with
    S = density^2 (one-sided, V^2/Hz) interpolated log-log between the .noise points. The
    grid is logarithmic up to a twentieth of 1 / max(t_win, lag) and linear above, at 50
    points a period of the cosine or of the window's sinc."""
    f, d = check_spectrum(f, density)
    if not t_win > 0 or not lag >= 0:
        raise ModelError(f"window {t_win!r} s and lag {lag!r} s: a window must be positive, a lag not negative")
    span = max(t_win, lag)
    split = min(max(0.05 / span, f[0]), f[-1])
    grid = np.logspace(math.log10(f[0]), math.log10(split), 400)
    if split < f[-1]:
        grid = np.concatenate((grid, np.arange(split, f[-1], 1.0 / (50 * span))[1:], [f[-1]]))
    s = np.exp(np.interp(np.log(grid), np.log(f), 2 * np.log(d)))
    return float(np.trapezoid(s * np.sinc(grid * t_win) ** 2 * np.cos(2 * np.pi * grid * lag), grid))


class ReadingNoise:
    """The noise on a part's Vos readings, each the mean of the buffer's noise over a window of
    t_win. Readings of one part are drawn one at a time, each from its Gaussian conditioned on
    the part's earlier readings, with the covariance window_covariance gives for their lag."""

    def __init__(self, f, density, t_win, rng):
        self.f, self.density = check_spectrum(f, density)
        if not t_win > 0:
            raise ModelError(f"window {t_win!r} s is not a positive time")
        self.t_win = float(t_win)
        self.rng = rng
        self._cov = {}
        self.start_part()

    def covariance(self, lag):
        key = round(abs(lag) * 1e9)  # ns: the tester's instants are on a ns grid
        if key not in self._cov:
            self._cov[key] = window_covariance(self.f, self.density, self.t_win, key * 1e-9)
        return self._cov[key]

    def rms(self):
        """The rms of one reading."""
        return math.sqrt(self.covariance(0.0))

    def difference_rms(self, lag):
        """The rms of the difference of two readings whose windows start lag apart."""
        return math.sqrt(max(2 * (self.covariance(0.0) - self.covariance(lag)), 0.0))

    def repeat_rms(self):
        """The rms difference of the Vos(0) readings of the first two passes, a measure0 pass
        and the pass right after it."""
        return self.difference_rms(pass_timing(0, t_win=self.t_win).end)

    def start_part(self):
        """Forget the earlier readings: the next reading is of a new part."""
        self._times, self._values = [], []

    def read(self, t_start):
        """The noise of the part's reading over the window that starts at t_start."""
        c0 = self.covariance(0.0)
        if self._times:
            k = np.array([[self.covariance(a - b) for b in self._times] for a in self._times])
            c = np.array([self.covariance(t_start - b) for b in self._times])
            w = np.linalg.solve(k, c)
            mean, var = float(w @ np.array(self._values)), max(c0 - float(w @ c), 0.0)
        else:
            mean, var = 0.0, c0
        x = mean + math.sqrt(var) * self.rng.standard_normal()
        self._times.append(float(t_start))
        self._values.append(x)
        return x


# ---- trim yield ---------------------------------------------------------------------------

def trim_population(n_parts, sigma_vos, s, unit_sigma, s_nom=NOMINAL_STEP, seed=1, vos_mean=0.0,
                    noise=None, **procedure):
    """Trimmed |Vos| of n_parts, each trimmed by the tester procedure's own decisions on this
    model: the part's offset at its final code, inf for a rejected part and nan for a part that
    the procedure stopped without a decision (its Vos(0) readings disagree). Each part draws Vos0
    from N(vos_mean, sigma_vos) and each bit's error from N(0, unit_sigma / sqrt(2^k)). With
    noise (a ReadingNoise) every reading carries the buffer's noise over its window, the passes
    following each other at the procedure's pass timing with that window; procedure goes to
    run_procedure (the agreement band vos0_repeat_max, for example)."""
    if n_parts < 1:
        raise ModelError("the population is empty")
    rng = np.random.default_rng(seed)
    vos0 = rng.normal(vos_mean, sigma_vos, n_parts)
    errs = rng.normal(0.0, 1.0, (n_parts, 4)) * np.array(bit_sigma(unit_sigma))
    out = np.empty(n_parts)
    for i, (v0, e) in enumerate(zip(vos0, errs)):
        measure = _quiet_part(v0, s, e) if noise is None else _noisy_part(v0, s, e, noise)
        try:
            res = run_procedure(measure, s_nom, **procedure)
        except ReproducibilityError:
            out[i] = np.nan
            continue
        out[i] = abs(vos(res.code, v0, s, e)) if res.accepted else np.inf
    return out


def _quiet_part(v0, s, e):
    return lambda code: (v0, vos(code, v0, s, e), 0.0)


def _noisy_part(v0, s, e, noise):
    """measure_fn of a part whose readings carry noise; passes follow each other at once."""
    clock = [0.0]
    noise.start_part()

    def measure(code):
        tm = pass_timing(code, t_win=noise.t_win)
        t = clock[0]
        r0 = v0 + noise.read(t + tm.win0[0])
        rc = vos(code, v0, s, e) + noise.read(t + tm.win1[0]) if code else None
        clock[0] = t + tm.end
        return r0, rc, 0.0

    return measure


def trim_yield(n_parts, sigma_vos, s, unit_sigma, s_nom=NOMINAL_STEP, seed=1, vos_mean=0.0, noise=None, **procedure):
    """Share of the population within 250 uV after the trim."""
    x = trim_population(n_parts, sigma_vos, s, unit_sigma, s_nom, seed, vos_mean, noise, **procedure)
    return float(np.mean(x <= TRIM_LIMIT))


# ---- parameter file -----------------------------------------------------------------------

REQUIRED = ("vmid", "t_bias", "c_comp", "step", "mid", "low", "noise_f", "noise_out")
REQUIRED_INPUT = ("vin", "vos", "dac_t", "dac_f", "tail_n", "tail_p", "floor", "t_p", "f_c", "pm", "a0", "loop")


def load_params(path):
    """Read a parameter file written by the model bench; raise ModelError if it is missing,
    garbled or lacks a parameter."""
    try:
        p = json.loads(Path(path).read_text())
    except OSError as exc:
        raise ModelError(f"{path}: cannot read: {exc.strerror or exc}") from None
    except json.JSONDecodeError as exc:
        raise ModelError(f"{path}: not a parameter file: {exc}") from None
    if not isinstance(p, dict) or not p:
        raise ModelError(f"{path}: holds no corner")
    for corner, q in p.items():
        if not isinstance(q, dict):
            raise ModelError(f"{path}: corner {corner} is not a table")
        for key in REQUIRED:
            if key not in q:
                raise ModelError(f"{path}: corner {corner} lacks {key}")
        for vk in ("mid", "low"):
            for key in REQUIRED_INPUT:
                if key not in q[vk]:
                    raise ModelError(f"{path}: corner {corner}, input {vk} lacks {key}")
            for c in ("-15", "0", "15"):
                if c not in q[vk]["vos"]:
                    raise ModelError(f"{path}: corner {corner}, input {vk} lacks Vos at code {c}")
        _check_numbers(q, f"{path}: corner {corner}")
        try:
            check_spectrum(q["noise_f"], q["noise_out"])
        except ModelError as exc:
            raise ModelError(f"{path}: corner {corner}: {exc}") from None
    return p


def _check_numbers(x, where):
    if isinstance(x, dict):
        for k, v in x.items():
            _check_numbers(v, f"{where}, {k}")
    elif isinstance(x, list):
        if not x:
            raise ModelError(f"{where} is empty")
        for v in x:
            _check_numbers(v, where)
    elif isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ModelError(f"{where} is not a finite number: {x!r}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.sika")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("wake", help="wake-up times of a parameter file")
    w.add_argument("params")
    y = sub.add_parser("yield", help="trim yield over a population, the readings carrying the corner's noise")
    y.add_argument("params")
    y.add_argument("--sigma-uv", type=float, required=True, help="untrimmed offset sigma")
    y.add_argument("--unit-sigma", type=float, required=True, help="DAC unit sigma, relative")
    y.add_argument("--parts", type=int, default=100000)
    y.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        p = load_params(a.params)
        for corner in p:
            if a.cmd == "wake":
                for vk in ("mid", "low"):
                    for c in (-15, 0, 15):
                        print(f"{corner} {vk} code {c:+d}: {wake(p, corner, vk, c) * 1e6:.3f} us")
            else:
                noise = ReadingNoise(p[corner]["noise_f"], p[corner]["noise_out"], T_WIN,
                                     np.random.default_rng(a.seed))
                share = trim_yield(a.parts, a.sigma_uv * 1e-6, p[corner]["step"], a.unit_sigma, seed=a.seed,
                                   noise=noise)
                print(f"{corner}: yield = {share:.5f} of {a.parts} parts")
    except ModelError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
