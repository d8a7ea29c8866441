#!/usr/bin/env python3
"""Writes doc/crossings.md from the signoff runs of `make crossings` (generated file).

    python3 crossings/report.py CONFIG RUNS OUT

CONFIG is crossings/crossings.toml, RUNS the folder holding one signoff run a crossing
(RUNS/<crossing>/spec/table.md and values.csv) and RUNS/run.txt (commit and date), OUT the
Markdown file. Each row's limit and status are signoff's own (table.md); a row of a crossing's
benches that signoff did not report, or a crossing with no run, is listed as such. The exit
status is 1 when any row is not met or has no result, after the file is written.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("loop", "follower", "wakeup", "trim_step", "supply", "startup", "fb_gate", "schmitt")


class ReportError(Exception):
    """An input of the report is missing or does not parse."""


def load_config(path, seen=None):
    """Rows (name -> dict) and corners (name -> dict) of a configuration and its includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    key = path.resolve()
    if key in seen:
        raise ReportError(f"{path} is included twice")
    seen.add(key)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ReportError(f"cannot read {path}: {exc}") from None
    rows, corners = {}, {}
    if "include" in data:
        rows, corners = load_config(ROOT / data["include"], seen)
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return rows, corners


def split_row(line):
    """The cells of a Markdown table line; a pipe written as \\| stays inside its cell."""
    cells = re.split(r"(?<!\\)\|", line.strip().strip("|"))
    return [c.strip().replace("\\|", "|") for c in cells]


def read_table(path):
    """signoff's table.md as a list of dicts by its header."""
    try:
        lines = [ln.strip() for ln in Path(path).read_text().splitlines() if ln.strip()]
    except OSError as exc:
        raise ReportError(f"cannot read {path}: {exc}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ReportError(f"{path} is not a signoff table")
    head = split_row(lines[0])
    for need in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if need not in head:
            raise ReportError(f"{path} has no column {need}")
    out = []
    for ln in lines[2:]:
        cells = split_row(ln)
        if len(cells) != len(head):
            raise ReportError(f"{path}: a line with {len(cells)} cells, not {len(head)}: {ln}")
        out.append(dict(zip(head, cells)))
    return out


def read_values(path):
    """signoff's values.csv: row name -> [(where, value, unit)]."""
    out = {}
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise ReportError(f"{path} has no row, where, value and unit columns")
            for r in reader:
                try:
                    value = float(r["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path}: value {r['value']!r} of {r['row']} does not parse") from None
                out.setdefault(r["row"], []).append((r["where"], value, r["unit"]))
    except OSError as exc:
        raise ReportError(f"cannot read {path}: {exc}") from None
    return out


def crossing_rows(rows):
    """The rows whose figure one of BENCHES prints, in the configuration's order."""
    return [name for name, spec in rows.items() if spec["figure"].split(".")[0] in BENCHES]


def judge_crossing(folder, rows, names):
    """[(row name, bench, figure, values text, limit, status)] of one crossing's run."""
    table = folder / "spec/table.md"
    if not table.exists():
        return [(n, rows[n]["figure"].split(".")[0], rows[n]["figure"], "", "", "not run")
                for n in names]
    by_about = {}
    for line in read_table(table):
        by_about.setdefault(line["Row"], line)
    values = read_values(folder / "spec/values.csv")
    out = []
    for n in names:
        spec = rows[n]
        line = by_about.get(spec.get("about", n))
        points = values.get(n, [])
        text = ", ".join(f"{v:.4g}" + (f" ({w.split(' ', 1)[1]})" if " " in w else "")
                         for w, v, _ in points)
        if line is None:
            out.append((n, spec["figure"].split(".")[0], spec["figure"], text, "",
                        "no result in the run"))
        else:
            unit = f" {line['Unit']}" if line["Unit"] else ""
            out.append((n, spec["figure"].split(".")[0], spec["figure"],
                        text + (unit if text else ""), line["Limit"], line["Status"]))
    return out


def corner_text(c):
    parts = [c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} C"]
    parts.append(f"res {c.get('res', 'typical')}, cap {c.get('cap', 'typical')}")
    return ", ".join(parts)


def report(config, runs):
    rows, corners = load_config(config)
    _, signoff_corners = load_config(ROOT / "signoff/corners.toml")
    crossings = [c for c in corners if c not in signoff_corners]
    if not crossings:
        raise ReportError(f"{config} adds no corners")
    names = crossing_rows(rows)
    stamp = runs / "run.txt"
    try:
        run = dict(ln.split(" ", 1) for ln in stamp.read_text().splitlines() if " " in ln)
    except OSError as exc:
        raise ReportError(f"cannot read {stamp}: {exc}") from None
    if "commit" not in run or "date" not in run:
        raise ReportError(f"{stamp} names no commit and date")

    results = {c: judge_crossing(runs / c, rows, names) for c in crossings}
    bad = sum(1 for c in crossings for r in results[c] if not r[5].startswith("met"))
    lines = [
        "# Crossings",
        "",
        "<!-- generated by crossings/report.py (make crossings); do not edit -->",
        "",
        "The three sign-off corners put slow with cold and fast with hot. This table holds the "
        "other crossings that the specification's ranges allow, each run once outside CI with "
        "each block's shortest bench (the whole-buffer benches stand for bias, summing and output "
        "stage). Limits and statuses are signoff's own, and every row is listed, met or not.",
        "",
        f"Run of commit {run['commit']}, {run['date']}, on the extracted core (the drawn input "
        f"stage and trim DAC extracted, the other cells as schematics; fb_gate and schmitt on "
        f"their schematics) (`make crossings`, `signoff sim crossings/crossings.toml`). {bad} of "
        f"{len(crossings) * len(names)} entries are not met or have no result.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {c} | {corner_text(corners[c])} |" for c in crossings]
    lines += ["", "| Crossing | Bench | Figure | Value | Limit | Status |",
              "|---|---|---|---|---|---|"]
    for c in crossings:
        for name, bench, figure, text, limit, status in results[c]:
            mark = status if status.startswith("met") else f"**{status}**"
            lines.append(f"| {c} | {bench} | {figure} ({name}) | {text} | {limit} | {mark} |")
    lines.append("")
    return "\n".join(lines), bad


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        text, bad = report(Path(argv[1]), Path(argv[2]))
    except (ReportError, KeyError) as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    print(f"crossings: {argv[3]} written; {bad} entries not met or without a result")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
