"""Tests of the code-shift bench's waveforms and post script (benches/codeshift.py); no simulator."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import codeshift as bench  # noqa: E402
from sika_meas.pattern import decode_pwl, parse_pwl, shift_bits  # noqa: E402
from sika_meas.trim import code_to_pins  # noqa: E402
from rawcase import write_ascii_raw  # noqa: E402

VDD = 1.8


def record(vos0, step, held=None):
    """A made-up record: OUT = IN+ + Vos(0), and + code * step from each gate closing on; the
    code nets at 0 until each entry's end, then at held[k] (default: the code)."""
    segs = bench.segments()
    held = held or [s.code for s in segs]
    t = np.linspace(0.0, bench.stop_time(), 20001)
    vi = np.full_like(t, VDD / 2)
    vo = vi + vos0
    nets = np.zeros((5, len(t)))
    for s, h in zip(segs, held):
        on = (t >= s.t_close) & (t < s.win1[1] + 1e-9)
        vo = np.where(on, vi + vos0 + s.code * step, vo)
        for k, b in enumerate(code_to_pins(h)):
            nets[k] = np.where((t >= s.t_end) & (t < s.win1[1] + 1e-9), b, nets[k])
    cols = {"time": t, "v(o)": vo, "v(xb.inp)": vi}
    cols.update({n: nets[k] for k, n in enumerate(bench.CODE_NETS)})
    return cols


def run_main(tmp_path, cols, capsys):
    raw = tmp_path / "codeshift.raw"
    write_ascii_raw(raw, cols)
    rc = bench.main(["codeshift.py", "measure", str(raw)])
    return rc, capsys.readouterr()


def test_timing_order_and_bits():
    segs = bench.segments()
    assert [s.code for s in segs] == [15, -15, -10]
    for a, b in zip(segs, segs[1:]):
        assert a.win1[1] == pytest.approx(b.en_low)
    for s in segs:
        assert s.en_low < s.en_high < s.win0[0] < s.win0[1] <= s.t_open < s.t_drive < s.t0
        assert s.t_end == pytest.approx(s.t0 + 37 * 100e-9 + 2e-9)
        assert s.t_end < s.t_release < s.t_close < s.win1[0]
    clk, dat, *_ = bench.sources()
    assert decode_pwl(clk, dat, 1.0) == sum((shift_bits(s.code) for s in segs), [])


def test_controls_in_windows_and_during_the_shift():
    _, _, en, fbon, drv = (parse_pwl(x) for x in bench.sources())

    def at(wave, t):
        return float(np.interp(t, *wave))

    for s in bench.segments():
        for t in (*s.win0, *s.win1):
            # enabled, gate closed, IN- released while the offset is read
            assert (at(en, t), at(fbon, t), at(drv, t)) == pytest.approx((1.0, 1.0, 0.0), abs=1e-6)
        assert at(en, s.en_low + 0.5 * (s.en_high - s.en_low)) == 0.0
        for t in (s.t0, s.t_end):
            assert (at(en, t), at(fbon, t), at(drv, t)) == (1.0, 0.0, 1.0)


def test_generated_file_and_deck_agree():
    assert (ROOT / "benches/codeshift_pwl.sp").read_text() == bench.pwl_file()
    deck = (ROOT / "benches/codeshift.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)u ", deck, re.M)
    assert stop and float(stop.group(1)) * 1e-6 == pytest.approx(bench.stop_time(), abs=1e-12)


def test_known_steps_and_no_errors(tmp_path, capsys):
    rc, out = run_main(tmp_path, record(-150e-6, 300e-6), capsys)
    assert rc == 0, out.err
    steps = [float(x) for x in re.findall(r"^step_uv = (\S+)$", out.out, re.M)]
    # a factor of 2 or a sign slip in Vos(0), the code or the step would show here
    assert steps == pytest.approx([300.0, 300.0, 300.0], abs=0.05)
    assert "code_errors = 0" in out.out


def test_unequal_steps_are_each_printed():
    rows = bench.measure(_plot(record(50e-6, 250e-6)))
    assert [r[5] for r in rows] == pytest.approx([250e-6] * 3, abs=1e-9)
    assert [r[3] for r in rows] == pytest.approx([50e-6] * 3, abs=1e-9)


@pytest.mark.parametrize("held", [[15, -15, 10], [14, -15, -10], [15, 0, -10]])
def test_wrong_code_counts(tmp_path, capsys, held):
    rc, out = run_main(tmp_path, record(0.0, 300e-6, held), capsys)
    assert rc == 0 and "code_errors = 1" in out.out


def test_code_left_from_before_counts(tmp_path, capsys):
    cols = record(0.0, 300e-6)
    seg = bench.segments()[1]
    cols["c0n"] = np.where((cols["time"] > seg.en_high) & (cols["time"] < seg.t_end), 1.0,
                           cols["c0n"])
    rc, out = run_main(tmp_path, cols, capsys)
    assert rc == 0 and "code_errors = 1" in out.out


def _plot(cols):
    return {k: np.asarray(v) for k, v in cols.items()}


def test_mid_rail_net_missing_vector_and_short_record_fail(tmp_path, capsys):
    cols = record(0.0, 300e-6)
    cols["c2n"] = np.full_like(cols["time"], 0.5)
    rc, out = run_main(tmp_path, cols, capsys)
    assert rc == 1 and "neither rail" in out.err
    cols = record(0.0, 300e-6)
    del cols["c0n"]
    rc, out = run_main(tmp_path, cols, capsys)
    assert rc == 1 and "c0n" in out.err
    cols = {k: v[: len(v) // 2] for k, v in record(0.0, 300e-6).items()}
    rc, out = run_main(tmp_path, cols, capsys)
    assert rc == 1 and "before the last window" in out.err


def test_garbled_raw_and_bad_arguments_fail(tmp_path, capsys):
    raw = tmp_path / "codeshift.raw"
    raw.write_text("Title: test\nNo. Variables: x\n")
    assert bench.main(["codeshift.py", "measure", str(raw)]) == 1
    assert bench.main(["codeshift.py", "measure", str(tmp_path / "none.raw")]) == 1
    assert bench.main(["codeshift.py"]) == 2
    capsys.readouterr()
