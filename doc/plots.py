#!/usr/bin/env python3
"""Draws the README's and the datasheet's plots from the last `signoff run signoff/sika_rail.toml`.

    python3 doc/plots.py [PLOT ...] [--spec DIR] [--loop-spec DIR] [--follower-spec DIR] [--model-spec DIR]
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.raw import read_raw  # noqa: E402

SPEC = ROOT / "build/signoff/sika_rail/spec"


def printed(log, name):
    """A figure the bench printed as `name = value` in its run log."""
    m = re.search(rf"^{name} = (\S+)", log.read_text(), re.M)
    if not m:
        raise SystemExit(f"{log}: no {name} printed")
    return float(m.group(1))


def wakeup(spec=SPEC):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=False)
    for ax, (tag, title) in zip(axes, [("tt_vin_vdd_2", "IN+ = VDD/2"), ("tt_vin_0.2", "IN+ = 0.2 V")]):
        p = read_raw(spec / "wakeup" / tag / "wakeup.raw")
        t = (p[p.scale] - 0.5e-6) * 1e6
        for n, code in ((1, -15), (2, 0), (3, 15)):
            ax.plot(t, p[f"v(o{n})"], label=f"code {code:+d}")
        ax.set_xlim(-0.2, 2.0)
        ax.set_xlabel("time after EN rises (us)")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[0].legend(fontsize=7)
    fig.suptitle("sika-rail wake-up, tt, extracted core (wakeup bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/wakeup.png", dpi=80)


def trim_transfer(spec=SPEC):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        log = (spec / "trim_step" / corner / "run.log").read_text()
        steps = [float(x) for x in re.findall(r"^step_uv = (\S+)", log, re.M)]
        v0 = float(re.search(r"^vos_m15_mv = (\S+)", log, re.M).group(1)) * 1e3
        if len(steps) != 30:
            raise SystemExit(f"{corner}: {len(steps)} steps, not 30")
        vos = v0 + np.concatenate([[0.0], np.cumsum(steps)])
        ax.plot(np.arange(-15, 16), vos / 1e3, marker=".", label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("Vos (mV)")
    ax.set_title("offset against code, VDD/2, extracted core (trim_step bench)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/trim_transfer.png", dpi=80)


def crossing(f, mag):
    """First falling crossing of |T| = 1, linear in frequency between points (as .meas)."""
    i = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not len(i):
        raise SystemExit("the loop gain never falls through 1")
    i = i[0]
    return i, f[i] + (1 - mag[i]) / (mag[i + 1] - mag[i]) * (f[i + 1] - f[i])


def loop(spec):
    run = spec / "loop" / "tt_vin_vdd_2"
    p = read_raw(run / "loop.raw")
    f, t = p[p.scale].real, p["t_"]
    mag, phase = np.abs(t), np.degrees(np.unwrap(np.angle(t)))
    i, ugb = crossing(f, mag)
    pm = 180 + phase[i] + (ugb - f[i]) / (f[i + 1] - f[i]) * (phase[i + 1] - phase[i])
    ugb_mhz, pm_deg = printed(run / "run.log", "ugb_mhz"), printed(run / "run.log", "pm_deg")
    if abs(ugb / 1e6 - ugb_mhz) > 1e-3 * ugb_mhz or abs(pm - pm_deg) > 0.05:
        raise SystemExit(f"loop.raw gives {ugb / 1e6:.4g} MHz and {pm:.2f} deg, the bench printed "
                         f"{ugb_mhz} MHz and {pm_deg} deg")

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    ax1.semilogx(f, 20 * np.log10(mag))
    ax1.axhline(0, color="0.5", lw=0.6)
    ax1.axvline(ugb, color="tab:red", lw=0.6, ls="--")
    ax1.text(ugb * 1.15, 30, f"UGB {ugb_mhz:.2f} MHz", fontsize=7, color="tab:red")
    ax1.set_ylabel("|T| (dB)")
    ax2.semilogx(f, phase)
    ax2.axvline(ugb, color="tab:red", lw=0.6, ls="--")
    ax2.axhline(-180, color="0.5", lw=0.6)
    ax2.annotate("", (ugb, -180), (ugb, pm_deg - 180),
                 arrowprops=dict(arrowstyle="<->", color="tab:red", lw=0.8, shrinkA=0, shrinkB=0))
    ax2.text(ugb / 1.2, pm_deg / 2 - 180, f"PM {pm_deg:.1f} deg", fontsize=7, color="tab:red",
             va="center", ha="right")
    ax2.set_ylim(-315, 0)
    ax2.set_yticks([-270, -180, -90, 0])
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3, which="both", lw=0.4)
    ax1.set_title("loop gain T in unity gain with the rated load, tt, IN+ = VDD/2\n"
                  "extracted core (loop bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/loop.png", dpi=80)


def follower(spec):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        run = spec / "follower" / corner
        p = read_raw(run / "follower.raw")
        vin, err = p["v(inp_s)"], (p["v(oa)"] - p["v(inp_s)"]) * 1e3
        err_mv = printed(run / "run.log", "err_mv")
        if abs(np.abs(err).max() - err_mv) > 1e-3 * err_mv:
            raise SystemExit(f"{corner}: follower.raw gives {np.abs(err).max():.6g} mV, "
                             f"the bench printed {err_mv} mV")
        ax.plot(vin, err, lw=0.8, label=f"{corner}, largest {err_mv:.2f} mV")
    ax.set_xlabel("IN+ (V)")
    ax.set_ylabel("OUT - IN+ (mV)")
    ax.set_title("follower error, code 0, no mismatch, extracted core (follower bench)",
                 fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/follower.png", dpi=80)


def noise(spec):
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        run = spec / "model" / corner
        p = read_raw(run / "noise.raw")
        f, d = p["frequency"], np.real(p["inoise_spectrum"]) * 1e9
        at = printed(run / "command.log", "noise_nv")
        if abs(np.interp(1e4, f, d) - at) > 2e-3 * at:
            raise SystemExit(f"{corner}: noise.raw gives {np.interp(1e4, f, d):.4g} nV/rtHz at 10 kHz, "
                             f"the bench printed {at}")
        ax.loglog(f, d, lw=0.9, label=f"{corner}, {at:.0f} nV/rtHz at 10 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title("input-referred noise, IN+ at VDD/2, .noise estimate, extracted core (model bench)",
                 fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/noise.png", dpi=80)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the README's and the datasheet's plots")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help="wakeup, trim_transfer, loop, follower or noise (default: all)")
    parser.add_argument("--spec", type=Path, default=SPEC, help="a signoff run's spec folder")
    parser.add_argument("--loop-spec", type=Path, help="spec folder of a loop run (default --spec)")
    parser.add_argument("--follower-spec", type=Path,
                        help="spec folder of a follower run (default --spec)")
    parser.add_argument("--model-spec", type=Path, help="spec folder of a model run (default --spec)")
    args = parser.parse_args()
    names = args.plots or ["wakeup", "trim_transfer", "loop", "follower", "noise"]
    for name in names:
        if name not in ("wakeup", "trim_transfer", "loop", "follower", "noise"):
            parser.error(f"no plot named {name}")
    for name in names:
        if name == "wakeup":
            wakeup(args.spec)
        elif name == "trim_transfer":
            trim_transfer(args.spec)
        elif name == "loop":
            loop(args.loop_spec or args.spec)
        elif name == "noise":
            noise(args.model_spec or args.spec)
        else:
            follower(args.follower_spec or args.spec)
