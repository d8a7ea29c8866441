"""Tests of crossings/report.py on made-up signoff run folders; no simulator."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import report  # noqa: E402

CONFIG = ROOT / "crossings/crossings.toml"
HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def fill(runs, crossing, table_lines, values):
    spec = runs / crossing / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEAD + "".join(table_lines))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(values))


def about(name):
    rows, _ = report.load_config(CONFIG)
    return rows[name]["about"]


def test_met_unmet_and_missing_are_all_listed(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "run.txt").write_text("commit abc1234\ndate 2000-01-01 00:00 UTC\n")
    fill(runs, "ss_hot",
         [f"| {about('ugb')} | at least 4 | 3.5 | MHz | ss_hot vin=0.15 | 3.5 | 6 | missed on the schematic |\n",
          f"| {about('schmitt_delay')} | at most 25 | 20 | ns | ss_hot | 20 | 20 | met on the schematic |\n",
          # signoff writes a pipe inside a cell as \\| (this row's text has |OUT - IN|)
          f"| {about('follower_error').replace('|', chr(92) + '|')} | at most 3 | 0.79 | mV | ss_hot"
          " | 0.79 | 0.79 | met on the schematic |\n"],
         ["ugb,ss_hot vin=0.15,3.5,MHz,schematic\n", "ugb,ss_hot vin=vdd/2,6,MHz,schematic\n",
          "schmitt_delay,ss_hot,20,ns,schematic\n", "follower_error,ss_hot,0.79,mV,schematic\n"])
    text, bad = report.report(CONFIG, runs)
    lines = text.splitlines()
    assert "commit abc1234" in text and "2000-01-01" in text
    ugb = [ln for ln in lines if ln.startswith("| ss_hot | loop | loop.ugb_mhz")]
    assert ugb and "3.5 (vin=0.15), 6 (vin=vdd/2) MHz" in ugb[0] and "**missed" in ugb[0]
    delay = [ln for ln in lines if ln.startswith("| ss_hot | schmitt | schmitt.delay_ns")]
    assert delay and "| met on the schematic |" in delay[0]
    err = [ln for ln in lines if ln.startswith("| ss_hot | follower | follower.err_mv")]
    assert "|" in about("follower_error") and err and "0.79 mV" in err[0] and "| met" in err[0]
    # a row of the benches that the table lacks, and a crossing with no run, are kept
    assert any(ln.startswith("| ss_hot | follower |") and "no result" in ln for ln in lines)
    assert any(ln.startswith("| ff_cold |") and "not run" in ln for ln in lines)
    names = report.crossing_rows(report.load_config(CONFIG)[0])
    assert bad == 9 * len(names) - 2


def test_garbled_inputs_fail(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    with pytest.raises(report.ReportError, match="run.txt"):
        report.report(CONFIG, runs)
    (runs / "run.txt").write_text("commit abc\ndate today\n")
    fill(runs, "ss_hot", [], ["ugb,ss_hot,not-a-number,MHz,schematic\n"])
    with pytest.raises(report.ReportError, match="does not parse"):
        report.report(CONFIG, runs)
    (runs / "ss_hot/spec/table.md").write_text("| Name | x |\n")
    with pytest.raises(report.ReportError, match="not a signoff table"):
        report.report(CONFIG, runs)
