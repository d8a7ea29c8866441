#!/usr/bin/env python3
"""Draws doc/tester_timing.png, one shift pass of the tester bench, from the bench's own waveforms."""
import importlib.util
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.pattern import EXIT, ENTER, KEY_BITS, parse_pwl  # noqa: E402

# The tester bench is a script, not a package: load it by path so that its constants and its
# source waveforms are the ones drawn.
_spec = importlib.util.spec_from_file_location("tester_bench", ROOT / "benches/tester.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CODE = -5
VDD = 1.8
GAP = 0.7  # width of a break mark (diagram units)


def segments(tm, p):
    """Shown stretches of the pass: (start, stop, width in diagram units)."""
    t0 = tm.t0
    bit_scale = [(tm.t_open - 0.1e-6, t0 + 4 * p),
                 (t0 + (KEY_BITS - 1) * p, t0 + (KEY_BITS + 8) * p),
                 (t0 + (2 * KEY_BITS + 4) * p, tm.t_close + 0.15e-6)]
    return ([(0.0, bench.T_EN + 0.4e-6, 2.8), (tm.win0[0] - 0.2e-6, tm.win0[0] + 0.3e-6, 1.6)]
            + [(a, b, (b - a) / p) for a, b in bit_scale]
            + [(tm.win1[0] - 0.2e-6, tm.win1[1] + 0.1e-6, 3.2)])


def layout(segs):
    """Left edge of each segment on the diagram's x axis."""
    x, lefts = 0.0, []
    for _, _, w in segs:
        lefts.append(x)
        x += w + GAP
    return lefts, x - GAP


def warp(t, segs, lefts):
    """Diagram x of time t, or None if t falls in an elided stretch."""
    for (a, b, w), x0 in zip(segs, lefts):
        if a <= t <= b:
            return x0 + (t - a) / (b - a) * w
    return None


def pieces(t, v, segs, lefts):
    """The waveform cut to each shown stretch, mapped to diagram x."""
    out = []
    for (a, b, w), x0 in zip(segs, lefts):
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.interp(tt, t, v)
        out.append((x0 + (tt - a) / (b - a) * w, vv))
    return out


def main():
    p = bench.PERIOD
    tm = bench.pass_timing(CODE)
    inp, en, fbon, _, inn, drv = bench.pass_sources(CODE, VDD)
    segs = segments(tm, p)
    lefts, xmax = layout(segs)
    X = lambda t: warp(t, segs, lefts)  # noqa: E731

    rows = [("EN", en, None), ("feedback gate", fbon, ("open", "closed")),
            ("IN- driver", drv, ("off", "on")), ("IN+ (clock)", inp, None),
            ("IN- (data)", inn, None)]
    pitch, amp = 1.3, 0.8
    fig, ax = plt.subplots(figsize=(8, 3.5))
    for i, (name, pwl, states) in enumerate(rows):
        y0 = (len(rows) - 1 - i) * pitch
        t, v = parse_pwl(pwl)
        for xs, vs in pieces(t, v, segs, lefts):
            ax.plot(xs, y0 + amp * vs / VDD, color="k", lw=0.9)
        ax.text(-0.3, y0 + amp / 2, name, ha="right", va="center", fontsize=7)
        if states:
            for tq in (bench.T_EN + 0.2e-6, tm.t0 + 2 * p):
                label = states[1] if np.interp(tq, t, v) > VDD / 2 else states[0]
                ax.text(X(tq), y0 + amp * 0.5, label, fontsize=6, ha="center", va="center",
                        color="0.35")
        for (_, _, w), x0 in zip(segs[:-1], lefts[:-1]):
            xb = x0 + w + GAP / 2
            for dx in (-0.1, 0.1):
                ax.plot([xb + dx - 0.08, xb + dx + 0.08], [y0 - 0.1, y0 + amp + 0.1], color="k",
                        lw=0.8)
    y_inp, y_inn = pitch, 0.0

    # bit names over IN- (data)
    bits = ([(k, str((ENTER >> (KEY_BITS - 1 - k)) & 1)) for k in list(range(4)) + [KEY_BITS - 1]]
            + list(zip(range(KEY_BITS, KEY_BITS + 5), ("S", "M3", "M2", "M1", "M0")))
            + [(KEY_BITS + 5 + j, str((EXIT >> (KEY_BITS - 1 - j)) & 1)) for j in (0, 1, 2, 15)])
    for k, name in bits:
        ax.text(X(tm.t0 + (k + 0.5) * p), y_inn + amp + 0.12, name, fontsize=6, ha="center",
                va="bottom", color="tab:blue")
    ytop = y_inn - 0.45
    for k0, k1, name in ((0, KEY_BITS, f"ENTER 0x{ENTER:04X}"),
                         (KEY_BITS, KEY_BITS + 5, f"code {CODE:+d}"),
                         (KEY_BITS + 5, 2 * KEY_BITS + 5, f"EXIT 0x{EXIT:04X}")):
        xa, xb = X(tm.t0 + k0 * p), X(tm.t0 + k1 * p)
        ax.annotate("", (xa, ytop), (xb, ytop), arrowprops=dict(arrowstyle="|-|", lw=0.6,
                                                                 mutation_scale=2))
        if k1 - k0 == KEY_BITS:
            ax.text(xa + 0.2, ytop - 0.12, name, fontsize=6, ha="left", va="top")
        else:
            ax.text((xa + xb) / 2, ytop - 0.12, name, fontsize=6, ha="center", va="top")

    # one clock period, the sampling and the data edge
    k = KEY_BITS + 1
    xa, xb = X(tm.t0 + k * p), X(tm.t0 + (k + 1) * p)
    ax.annotate("", (xa, y_inp + amp + 0.2), (xb, y_inp + amp + 0.2),
                arrowprops=dict(arrowstyle="<->", lw=0.6, mutation_scale=6))
    ax.text((xa + xb) / 2, y_inp + amp + 0.27, f"{p * 1e9:.0f} ns ({1e-6 / p:.0f} MHz)",
            fontsize=6, ha="center", va="bottom")
    xr = X(tm.t0 + (k + 0.5) * p)
    ax.plot([xr, xr], [y_inn, y_inp + amp * 0.5], color="tab:blue", lw=0.7, ls=":")
    xf = X(tm.t0 + (k + 4) * p)
    ax.plot([xf, xf], [y_inn + amp * 0.5, y_inp], color="tab:red", lw=0.7, ls=":")
    xc = X(tm.t0)
    ax.text(xc, -0.95, "IN- is sampled on the rising edge of IN+", fontsize=6, color="tab:blue",
            va="top")
    ax.text(xc + 7.2, -0.95, "and changes on the falling edge.", fontsize=6, color="tab:red",
            va="top")

    # windows, waits and guards
    for (a, b), label in ((tm.win0, "Vos(0)"), (tm.win1, f"Vos({CODE:+d})")):
        ax.axvspan(X(a), X(b), color="tab:green", alpha=0.12, lw=0)
        ax.text(X(a) + 0.1, -1.05, f"measure {label}\n{bench.T_WIN * 1e6:g} us", fontsize=6,
                va="top", color="tab:green")
    y_wait = 4 * pitch + amp + 0.25
    for a, b in ((bench.T_EN, tm.win0[0]), (tm.t_close, tm.win1[0])):
        ax.annotate("", (X(a), y_wait), (X(b), y_wait),
                    arrowprops=dict(arrowstyle="<->", lw=0.6, mutation_scale=6))
        ax.text((X(a) + X(b)) / 2, y_wait + 0.08, f"wait {(b - a) * 1e6:g} us", fontsize=6,
                ha="center", va="bottom")
    ax.text(X(0.05e-6), 4 * pitch + 0.12, f"low {bench.T_EN * 1e6:g} us\nor more", fontsize=6,
            va="bottom")
    ax.text(X(tm.t_open) - 0.05, 3 * pitch + amp + 0.15,
            f"open gate, drive IN-, then clock, {bench.T_GUARD * 1e9:.0f} ns apart", fontsize=6,
            va="bottom")
    ax.text(X(tm.t_end) - 0.6, 3 * pitch + amp + 0.15,
            f"release IN-, close gate, {bench.T_GUARD * 1e9:.0f} ns apart", fontsize=6,
            va="bottom")

    ax.text(xc, -1.3, f"One shift pass of code {CODE:+d}, with the tester bench's own times. "
            "Breaks leave out time.", fontsize=6, va="top", color="0.35")
    ax.set_xlim(-3.2, xmax + 0.2)
    ax.set_ylim(-1.7, 4 * pitch + amp + 0.6)
    ax.axis("off")
    fig.subplots_adjust(left=0.01, right=0.99, top=0.99, bottom=0.01)
    fig.savefig(ROOT / "doc/tester_timing.png", dpi=100)


if __name__ == "__main__":
    main()
