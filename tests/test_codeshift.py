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


def record(vos0, step, held=None, shift=1):
    """A made-up record of one run: OUT = IN+ + Vos(0), and + code * step from the gate closing
    on; the code nets at 0 until the entry's end, then at held (default: the code)."""
    code = bench.CODES[shift - 1]
    s = bench.segments((code,))[0]
    held = code if held is None else held
    t = np.linspace(0.0, bench.stop_time((code,)), 20001)
    vi = np.full_like(t, VDD / 2)
    on = (t >= s.t_close) & (t < s.win1[1] + 1e-9)
    vo = np.where(on, vi + vos0 + code * step, vi + vos0)
    nets = np.zeros((5, len(t)))
    for k, b in enumerate(code_to_pins(held)):
        nets[k] = np.where((t >= s.t_end) & (t < s.win1[1] + 1e-9), b, nets[k])
    cols = {"time": t, "v(o)": vo, "v(xb.inp)": vi, "v(shift)": np.full_like(t, float(shift))}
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
    longest = max(bench.stop_time((c,)) for c in bench.CODES)
    assert stop and float(stop.group(1)) * 1e-6 == pytest.approx(longest, abs=1e-12)
    # every shift number picks its own sources in each B source of the deck
    for k in range(1, len(bench.CODES) + 1):
        for net in ("UEN", "UCLK", "UDAT", "UFBON", "UDRV"):
            assert f"v({net}{k})" in deck


@pytest.mark.parametrize("shift", [1, 2, 3])
def test_known_steps_and_no_errors(tmp_path, capsys, shift):
    rc, out = run_main(tmp_path, record(-150e-6, 300e-6, shift=shift), capsys)
    assert rc == 0, out.err
    steps = [float(x) for x in re.findall(r"^step_uv = (\S+)$", out.out, re.M)]
    # a factor of 2 or a sign slip in Vos(0), the code or the step would show here
    assert steps == pytest.approx([300.0], abs=0.05)
    assert "code_errors = 0" in out.out
    assert f"code {bench.CODES[shift - 1]:+d}:" in out.out


def test_unequal_vos_and_step_are_kept_apart():
    rows = bench.measure(_plot(record(50e-6, 250e-6, shift=3)), (-10,))
    assert rows[0][5] == pytest.approx(250e-6, abs=1e-9)
    assert rows[0][3] == pytest.approx(50e-6, abs=1e-9)
    assert rows[0][4] == pytest.approx(50e-6 - 10 * 250e-6, abs=1e-9)


@pytest.mark.parametrize("shift, held", [(1, 14), (2, 15), (3, 10), (2, 0)])
def test_wrong_code_counts(tmp_path, capsys, shift, held):
    rc, out = run_main(tmp_path, record(0.0, 300e-6, held, shift), capsys)
    assert rc == 0 and "code_errors = 1" in out.out


def test_code_left_from_before_counts(tmp_path, capsys):
    cols = record(0.0, 300e-6, shift=2)
    seg = bench.segments((-15,))[0]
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


def test_shift_as_ngspice_computes_it():
    # the CI run of 0559999 read shift 3 back as 3.0000000000000004 at every corner
    plot = {"v(shift)": np.array([3.0000000000000004, 3.0000000000000004])}
    assert bench.shift_code(plot) == -10
    assert bench.shift_code({"v(shift)": np.array([0.9999999999999998])}) == 15
    with pytest.raises(bench.CodeshiftError):
        bench.shift_code({"v(shift)": np.array([2.001])})


@pytest.mark.parametrize("value", [None, 0.0, 4.0, 1.5])
def test_missing_or_unknown_shift_fails(tmp_path, capsys, value):
    cols = record(0.0, 300e-6)
    if value is None:
        del cols["v(shift)"]
    else:
        cols["v(shift)"] = np.full_like(cols["time"], value)
    rc, out = run_main(tmp_path, cols, capsys)
    assert rc == 1 and "shift" in out.err


def test_garbled_raw_and_bad_arguments_fail(tmp_path, capsys):
    raw = tmp_path / "codeshift.raw"
    raw.write_text("Title: test\nNo. Variables: x\n")
    assert bench.main(["codeshift.py", "measure", str(raw)]) == 1
    assert bench.main(["codeshift.py", "measure", str(tmp_path / "none.raw")]) == 1
    assert bench.main(["codeshift.py"]) == 2
    capsys.readouterr()
