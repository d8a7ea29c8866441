#!/usr/bin/env python3
"""model: the Python model's parameters from block runs at the corner, against the transistors."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import sika  # noqa: E402
from sika_meas.bench import BenchError, kit_include, run_batch  # noqa: E402
from sika_meas.common import MeasureError  # noqa: E402
from sika_meas.raw import read_raw  # noqa: E402
from sika_meas.settle import settle_time  # noqa: E402
from sika_meas.tester import T_WIN  # noqa: E402

T_EN = 0.5e-6         # EN rises in every transient here, as in the wakeup bench
INPUTS = {"mid": None, "low": 0.2}  # None: VDD/2
CODES = (-15, 0, 15)
LINES = ("v(pb)", "v(nb)", "v(pcas)", "v(ncas)", "v(vfp)", "v(vfn)")
NOISE_AT = 10e3       # Hz, the density quoted
# The population that the tester procedure trims with noisy readings: the untrimmed sigma of the
# trim bench's 40 seeds at tt (CI run of eba5f84) and the DAC unit sigma of the dac_units study's
# 40 seeds (make yield on e07fbaf). make yield takes both from its own runs.
POPULATION_PARTS = 20000
POPULATION_SIGMA = 896.3e-6
POPULATION_UNIT_SIGMA = 0.0142
# The noise analysis solves its own operating point; at ff_hot Newton's first try fails there, so
# rshunt and a larger gmin let it converge (without the gmin it fell back to a transient op).
# The op after it must land where the seeded op did.
NOISE = """option rshunt=1e12 gmin=1e-10
alter ii ac = 0
alter vin ac = 1
noise v(o) vin dec 10 10 100meg
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
op
let dn_ = abs(v(oa) - tran1.v(oa)[tran1.n_]) * 1000
echo noise_op_diff_mv = $&dn_
"""
_FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$", re.M)


class ModelBenchError(MeasureError):
    """A block run or its reading failed."""


def figures(text):
    out = {}
    for name, value in _FIGURE.findall(text):
        try:
            out[name] = float(value)
        except ValueError:
            raise ModelBenchError(f"{name} printed as {value!r}") from None
    return out


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise ModelBenchError(f"{where} printed no {name}")
    return found[name]


class Runner:
    def __init__(self, env):
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.kit = kit_include(Path(self.netlist).read_text())

    def deck(self, name, source, params=None, extra_control=""):
        """Write source's circuit with the corner's header and netlist; return its run's output."""
        text = (ROOT / source).read_text().replace("$ROOT", str(ROOT))
        body = [l for l in text.splitlines()[1:] if not re.match(r"\.param\s+vdd\s*=", l, re.I)]
        body = "\n".join(body)
        for key, value in (params or {}).items():
            body, n = re.subn(rf"^\.param {key}\s*=.*$", f".param {key}={value}", body, flags=re.M)
            if n != 1:
                raise ModelBenchError(f"{source} has no line .param {key}=")
        if extra_control:
            body = body.replace("\n.endc", "\n" + extra_control.strip("\n") + "\n.endc", 1)
        title = f"model: {name} ({source})"
        (self.dir / f"{name}.sp").write_text("\n".join(
            [title, f".include {self.header}", f".include {self.netlist}", self.kit, body]) + "\n")
        text = run_batch(f"{name}.sp", self.dir, self.dir / f"{name}.log")
        if "Transient op" in text:
            raise ModelBenchError(f"{name}: an operating point fell back to a transient (see {name}.log)")
        return text

    def raw(self, name):
        return {k: np.real(v) for k, v in read_raw(self.dir / name).items()}


def output_stage_cc(netlist):
    """W, L and MF of the output stage's compensation capacitors (MIM, one plate on OUT)."""
    m = re.search(r"^\.subckt\s+output_stage\s+(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not m:
        raise ModelBenchError("the netlist has no output_stage")
    caps = []
    for line in re.sub(r"\n\+", " ", m.group(1)).splitlines():
        f = line.split()
        if len(f) > 3 and "cap_mim" in f[3].lower() and "out" in (f[1].lower(), f[2].lower()):
            kv = {k.lower(): v for k, v in (x.split("=", 1) for x in f[4:] if "=" in x)}
            caps.append((float(kv["w"]), float(kv["l"]), float(kv.get("mf", 1))))
    if len(caps) != 2 or caps[0] != caps[1]:
        raise ModelBenchError(f"expected two equal compensation capacitors on OUT, found {caps}")
    return caps[0]


def input_params(run, key, vin, cc):
    """Offset per code, the DAC line's charge fraction, tails and loop at one input."""
    tag = f"dc_{key}"
    dc = figures(run.deck(tag, "benches/model_dc.sp", {"vin": vin, "cc_w": cc[0], "cc_l": cc[1], "cc_mf": cc[2]}))
    s0, g = need(dc, "sum_na_0", tag), (need(dc, "sum_na_dv", tag) - need(dc, "sum_na_0", tag)) / 1e-3
    vos = {"0": 0.0,
           "15": (need(dc, "sum_na_p15", tag) - s0) / g,
           "-15": (need(dc, "sum_na_m15", tag) - s0) / g}
    # the DAC's unit current and the pairs' gm as the summing stage's output sees them (nA, nA/V)
    i_lsb = (need(dc, "sum_na_p15", tag) - need(dc, "sum_na_m15", tag)) / 30

    lines = {}
    for c in CODES:
        name = f"line_{key}_{c:+d}"
        run.deck(name, "benches/dac_line.sp", {"vin": vin, "code": c})
        os.replace(run.dir / "dac_line.raw", run.dir / f"{name}.raw")
        lines[c] = run.raw(f"{name}.raw")
    t = lines[0]["time"]
    share = [np.interp(t, lines[c]["time"], lines[c]["err"]) - lines[0]["err"] for c in (-15, 15)]
    dac = (share[1] - share[0]) / 2
    i0 = int(np.searchsorted(t, T_EN))
    f = (dac - dac[i0]) / (dac[-1] - dac[i0])
    tails = {k: np.abs(lines[0][k][i0::4] - lines[0][k][i0]) for k in ("itail_n", "itail_p")}
    low = key == "low"

    tag = f"loop_{key}"
    noise = NOISE if not low else ""
    lp = figures(run.deck(tag, "benches/loop.sp", {"vin": vin}, noise))
    os.replace(run.dir / "loop.raw", run.dir / f"{tag}.raw")
    if not low and need(lp, "noise_op_diff_mv", tag) > 1.0:
        raise ModelBenchError(f"{tag}: the noise analysis's operating point moved {lp['noise_op_diff_mv']} mV")
    tr = read_raw(run.dir / f"{tag}.raw")
    f_c = need(lp, "ugb_mhz", tag) * 1e6
    k, wz, wp, p2 = sika.fit_loop(tr["frequency"], tr["t_"], f_c)
    q = {"vin": float(vin), "vos": vos, "floor": need(dc, "floor_v", tag.replace("loop", "dc")),
         "dac_t": (t[i0::4] - T_EN).tolist(), "dac_f": f[i0::4].tolist(),
         "t_p": sika.turn_on(t, lines[0]["itail_p"], T_EN),
         "tail_n": tails["itail_n"].tolist(), "tail_p": tails["itail_p"].tolist(),
         "f_c": f_c, "pm": need(lp, "pm_deg", tag), "loop": {"k": k, "wz": wz, "wp": wp, "p2": p2},
         "a0": 10 ** (need(lp, "dc_loop_gain_db", tag) / 20), "step": sika.step(i_lsb, g)}
    return q, need(dc, "cc_ff", tag.replace("loop", "dc")) * 1e-15


def transistor_wake(run, vin):
    """The whole buffer's wake-up at codes -15, 0, +15, measured as the wakeup bench does."""
    name = f"wakeup_{'mid' if vin is None else 'low'}"
    run.deck(name, "benches/wakeup.sp", {} if vin is None else {"vin": vin})
    p = run.raw("wakeup.raw")
    os.replace(run.dir / "wakeup.raw", run.dir / f"{name}.raw")
    return {c: settle_time(p["time"], p[f"v(o{n})"], T_EN, 1e-3, final_window=1e-6)
            for n, c in zip((1, 2, 3), CODES)}


def main():
    env = os.environ
    try:
        corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
        run = Runner(env)
        cc_drawn = output_stage_cc(Path(run.netlist).read_text())
        p = {"vmid": vdd / 2}
        for key, vin in INPUTS.items():
            p[key], p["c_comp"] = input_params(run, key, vdd / 2 if vin is None else vin, cc_drawn)
        # the n-pair slews OUT down to its floor before the p-pair has its tail
        p["low"]["tail_n"] = np.interp(p["low"]["dac_t"], p["mid"]["dac_t"], p["mid"]["tail_n"]).tolist()
        p["step"] = p["mid"]["step"]
        # the tester's readings carry the noise at OUT, averaged over each window
        nz = run.raw("noise.raw")
        p["noise_f"], p["noise_out"] = nz["frequency"].tolist(), nz["onoise_spectrum"].tolist()
        run.deck("lines", "benches/model_lines.sp")
        ln = run.raw("model_lines.raw")
        p["t_bias"] = max(sika.line_ready(ln["time"], ln[v], T_EN) for v in LINES)
        params = {corner: p}
        (run.dir / "model_params.json").write_text(json.dumps(params, indent=1))
        sika.load_params(run.dir / "model_params.json")

        rows, worst = [], 0.0
        for key, vin in INPUTS.items():
            tran = transistor_wake(run, vin)
            for c in CODES:
                m = sika.wake(params, corner, key, c)
                err = abs(m - tran[c]) / tran[c] * 100
                worst = max(worst, err)
                rows.append(f"{key:4s} {c:+3d}  model {m * 1e6:.3f} us  transistors {tran[c] * 1e6:.3f} us  {err:.1f} %")
        dens = float(np.interp(NOISE_AT, nz["frequency"], nz["inoise_spectrum"]))
        rms = sika.noise_rms(nz["frequency"], nz["inoise_spectrum"], p["mid"]["f_c"])
        (run.dir / "model.txt").write_text("\n".join(rows) + "\n")

        noise = sika.ReadingNoise(nz["frequency"], nz["onoise_spectrum"], T_WIN, np.random.default_rng(1))
        trimmed = sika.trim_population(POPULATION_PARTS, POPULATION_SIGMA, p["step"], POPULATION_UNIT_SIGMA,
                                       noise=noise)
        decided = trimmed[np.isfinite(trimmed)]
        if decided.size == 0:
            raise ModelBenchError("no part of the population was trimmed")
    except (KeyError, OSError, ValueError, MeasureError) as exc:
        print(f"model: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"wake_err_pct = {worst:.4g}")
    print(f"step_uv = {p['step'] * 1e6:.5g}")
    print(f"t_bias_us = {p['t_bias'] * 1e6:.4g}")
    print(f"line_us = {sika.dac_line_time(params, corner, 'mid', 15) * 1e6:.4g}")
    print(f"gain_err_ppm = {sika.gain_error(p['mid']['a0']) * 1e6:.4g}")
    print(f"follower_err_low_mv = {abs(sika.follower_error(0.2, vdd / 2, p['low']['a0'])) * 1e3:.4g}")
    print(f"noise_nv = {dens * 1e9:.4g}")
    print(f"noise_uv_rms = {rms * 1e6:.4g}")
    print(f"reading_noise_uv = {noise.rms() * 1e6:.4g}")
    print(f"repeat_noise_uv = {noise.repeat_rms() * 1e6:.4g}")
    print(f"noisy_trim_share = {np.mean(trimmed <= sika.TRIM_LIMIT):.5g}")
    print(f"noisy_undecided_share = {np.mean(np.isnan(trimmed)):.5g}")
    print(f"noisy_worst_uv = {decided.max() * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
