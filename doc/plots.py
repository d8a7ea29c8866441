#!/usr/bin/env python3
"""Draws the README's plots from the last `signoff run signoff/sika_rail.toml`.

    python3 doc/plots.py        (make plots)

doc/wakeup.png: OUT after EN rises, codes -15, 0 and +15, IN+ at VDD/2 and 0.2 V, tt
                (wakeup bench's raw files).
doc/trim_transfer.png: Vos against the trim code at tt, ss_cold and ff_hot, rebuilt from the
                trim_step bench's printed vos_m15_mv and its 30 step_uv figures.
Fails if a run's files are missing.
"""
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


def wakeup():
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=False)
    for ax, (tag, title) in zip(axes, [("tt_vin_vdd_2", "IN+ = VDD/2"), ("tt_vin_0.2", "IN+ = 0.2 V")]):
        p = read_raw(SPEC / "wakeup" / tag / "wakeup.raw")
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


def trim_transfer():
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        log = (SPEC / "trim_step" / corner / "run.log").read_text()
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


if __name__ == "__main__":
    wakeup()
    trim_transfer()
