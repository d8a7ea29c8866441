"""Trim yield of a large population on the model, from signoff runs (make yield)."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import sika  # noqa: E402
from sika_meas.tester import DEFAULT_REPEAT_MAX, T_WIN  # noqa: E402

BEGIN = "<!-- trim yield: written by make yield (model/population.py) -->"
END = "<!-- end of trim yield -->"
_BIT = re.compile(r"^bit([0-3])_na = (\S+)\s*$", re.M)


def untrimmed_sigma(values_csv):
    """The trim bench's untrimmed offset sigma (V) from signoff's values.csv."""
    try:
        rows = list(csv.DictReader(Path(values_csv).open()))
    except OSError as exc:
        raise sika.ModelError(f"{values_csv}: cannot read: {exc.strerror or exc}") from None
    hits = [r for r in rows if r.get("row") == "untrimmed_offset" and "sigma" in r.get("where", "")]
    if len(hits) != 1:
        raise sika.ModelError(f"{values_csv}: expected one untrimmed_offset sigma, found {len(hits)}")
    try:
        value = float(hits[0]["value"])
    except (TypeError, ValueError):
        raise sika.ModelError(f"{values_csv}: untrimmed_offset sigma reads {hits[0]['value']!r}") from None
    if hits[0].get("unit") != "uV" or not value > 0:
        raise sika.ModelError(f"{values_csv}: untrimmed_offset sigma {value} {hits[0].get('unit')!r}")
    return value * 1e-6


def bit_currents(log_text, where="log"):
    """Each bit's current (bit0..bit3) printed by the dac_units deck."""
    found = {}
    for k, v in _BIT.findall(log_text):
        try:
            found[int(k)] = float(v)
        except ValueError:
            raise sika.ModelError(f"{where}: bit{k}_na reads {v!r}") from None
    if sorted(found) != [0, 1, 2, 3]:
        raise sika.ModelError(f"{where}: printed bits {sorted(found)}, not 0 to 3")
    return [found[k] for k in range(4)]


def unit_sigma(samples):
    """Relative sigma of one DAC unit from each sample's four bit currents.

    Each sample's bits are taken against its own unit, the full scale over 15, so a shift of
    the whole DAC (its reference) goes into the part's step, not into the units. Bit k holds
    n = 2^k of the 15 units, so its error against that mean has the variance
    sigma^2 (1/n - 1/15); the four estimates of sigma are pooled."""
    if len(samples) < 3:
        raise sika.ModelError(f"{len(samples)} samples are too few for a sigma")
    x = np.abs(np.asarray(samples, float))
    unit = x.sum(axis=1) / 15.0
    rel = x / (unit[:, None] * np.array(sika.BITS)) - 1.0
    n = np.array(sika.BITS, float)
    per_bit = rel.std(axis=0, ddof=1) / np.sqrt(1.0 / n - 1.0 / 15.0)
    return float(math.sqrt(np.mean(per_bit ** 2)))


def write_section(datasheet, text):
    path = Path(datasheet)
    doc = path.read_text()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        raise sika.ModelError(f"{datasheet}: the trim yield markers are missing or out of order")
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n" + text.rstrip("\n") + "\n" + END + tail)


def plot(trimmed, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    bins = np.linspace(0, 300, 61)
    for corner, x in trimmed.items():
        ax.hist(np.minimum(x[np.isfinite(x)] * 1e6, 300), bins=bins, histtype="step", label=corner)
    ax.axvline(250, color="k", lw=0.8, ls="--")
    ax.set_xlabel("trimmed |Vos| (uV)")
    ax.set_ylabel(f"parts of {len(next(iter(trimmed.values())))}")
    ax.set_title("trimmed offset of the model's population (make yield), extracted core", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 model/population.py")
    ap.add_argument("--model-runs", required=True, help="signoff's spec/model folder, a corner each")
    ap.add_argument("--trim-values", required=True, help="values.csv of the trim run")
    ap.add_argument("--units", required=True, help="signoff's spec/dac_units folder, a sample each")
    ap.add_argument("--run", required=True, help="the run's name for the datasheet")
    ap.add_argument("--datasheet")
    ap.add_argument("--plot", help="PNG of the trimmed offsets")
    ap.add_argument("--parts", type=int, default=100000)
    a = ap.parse_args(argv)
    try:
        sigma = untrimmed_sigma(a.trim_values)
        logs = sorted(Path(a.units).glob("*sample_*/run.log"))
        units = unit_sigma([bit_currents(p.read_text(), str(p)) for p in logs])
        rows, trimmed = [], {}
        for corner_dir in sorted(Path(a.model_runs).iterdir()):
            p = sika.load_params(corner_dir / "model_params.json")
            for corner, q in p.items():
                noise = sika.ReadingNoise(q["noise_f"], q["noise_out"], T_WIN, np.random.default_rng(1))
                trimmed[corner] = sika.trim_population(a.parts, sigma, q["step"], units, noise=noise)
                rows.append((corner, q["step"], noise))
        if not rows:
            raise sika.ModelError(f"{a.model_runs}: no model run")
    except (OSError, sika.ModelError) as exc:
        print(f"population: {exc}", file=sys.stderr)
        return 1
    lines = [f"Trim yield on the model, {a.parts} parts a corner ({a.run}). Untrimmed offset sigma "
             f"{sigma * 1e6:.1f} uV from the trim bench's 40 seeds at tt, DAC unit sigma {units * 100:.2f} % "
             f"from {len(logs)} seeds of the dac_units study at tt, the step from the model bench at each "
             "corner, codes found by the tester procedure's own decisions. Every Vos reading carries the "
             "noise at OUT from the model bench's .noise at the corner (an estimate), averaged over the "
             f"procedure's {T_WIN * 1e6:g} us window, with the passes following each other at the "
             "procedure's timing. A part is trimmed when its offset at the final code is within 250 uV.", "",
             "| corner | model step | one reading, rms | Vos(0) of the first two passes, difference rms | within 250 uV "
             f"| no decision (Vos(0) readings more than {DEFAULT_REPEAT_MAX * 1e6:g} uV apart) "
             "| rejected (beyond the range) | largest trimmed \\|Vos\\| |",
             "|---|---|---|---|---|---|---|---|"]
    for c, s, noise in rows:
        x = trimmed[c]
        ok = x[np.isfinite(x)]
        n_in = int(np.sum(x <= sika.TRIM_LIMIT))
        lines.append(f"| {c} | {s * 1e6:.1f} uV | {noise.rms() * 1e6:.1f} uV "
                     f"| {noise.repeat_rms() * 1e6:.1f} uV "
                     f"| {n_in} of {len(x)} ({n_in / len(x) * 100:.3f} %) | {int(np.sum(np.isnan(x)))} "
                     f"| {int(np.sum(np.isinf(x)))} | {f'{ok.max() * 1e6:.1f} uV' if ok.size else 'none'} |")
    text = "\n".join(lines)
    print(text)
    if a.plot:
        plot(trimmed, a.plot)
    if a.datasheet:
        try:
            write_section(a.datasheet, text)
        except (OSError, sika.ModelError) as exc:
            print(f"population: {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
