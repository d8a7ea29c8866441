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


def record(vos0, step, held=None, shift=1, delays=(20e-9,) * 5, back=0.5e-6, end_code=0,
           swing=20e-3, ramp=1e-9):
    """A made-up record of one run: OUT = IN+ + Vos(0), and + code * step from the gate closing
    on; the code nets at 0 until the entry's end, then at held (default: the code).

    The shift with the EN-low pulse goes on: each code net falls over 10 ns, delays[k] after
    EN's source edge, so it passes its low level delay + 7 ns after the edge; EN (5 ns edges)
    passes mid-rail 2.5 ns after its edges. OUT sits at VDD/2 while EN is low, swing above its
    code-0 value from EN's rising mid-rail crossing for back, then falls back linearly over ramp;
    the nets hold end_code from 10 ns after EN rises."""
    code = bench.CODES[shift - 1]
    pulse = shift == bench.PULSE_SHIFT
    s = bench.segments((code,), pulse)[0]
    held = code if held is None else held
    t = np.linspace(0.0, bench.stop_time((code,), pulse), 40001)
    vi = np.full_like(t, VDD / 2)
    stop = s.en_fall if pulse else s.win1[1] + 1e-9
    on = (t >= s.t_close) & (t < stop)
    vo = np.where(on, vi + vos0 + code * step, vi + vos0)
    nets = np.zeros((5, len(t)))
    for k, b in enumerate(code_to_pins(held)):
        if pulse:
            fall = s.en_fall + delays[k]
            nets[k] = b * np.interp(t, [s.t_end - 1e-9, s.t_end, fall, fall + 10e-9], [0, 1, 1, 0])
        else:
            nets[k] = np.where((t >= s.t_end) & (t < stop), b, nets[k])
    cols = {"time": t, "v(o)": vo, "v(xb.inp)": vi, "v(shift)": np.full_like(t, float(shift))}
    cols.update({n: nets[k] for k, n in enumerate(bench.CODE_NETS)})
    if pulse:
        f, r = s.en_fall, s.en_rise
        cols["enn"] = np.interp(t, [0, s.en_high, s.en_high + 5e-9, f, f + 5e-9, r, r + 5e-9],
                                [0, 0, 1, 1, 0, 0, 1])
        tr = r + 2.5e-9
        vo = np.where((t >= f) & (t < tr), VDD / 2, vo)
        cols["v(o)"] = vo + np.interp(t, [tr - 1e-12, tr, tr + back, tr + back + ramp],
                                      [0, swing, swing, 0])
        for k, b in enumerate(code_to_pins(end_code)):
            cols[bench.CODE_NETS[k]] = cols[bench.CODE_NETS[k]] + b * (t > r + 10e-9)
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
    pwl = (ROOT / "benches/codeshift_pwl.sp").read_text()
    assert pwl == bench.pwl_file()
    deck = (ROOT / "benches/codeshift.sp").read_text()
    assert re.search(r"^tran \S+ \$&stop_ ", deck, re.M)
    params = re.search(r"^\.param stop1=.*$", pwl, re.M).group(0)
    stops = dict(re.findall(r"\bstop(\d)=(\S+)", params))
    # every shift number picks its own sources in each B source of the deck, and its stop time
    for k, code in enumerate(bench.CODES, 1):
        for net in ("UEN", "UCLK", "UDAT", "UFBON", "UDRV"):
            assert f"v({net}{k})" in deck
        assert f"stop{k}" in re.search(r"^\.csparam stop_ = .*$", deck, re.M).group(0)
        expected = bench.stop_time((code,), k == bench.PULSE_SHIFT)
        assert float(stops[str(k)]) == pytest.approx(expected, abs=1e-12)
    assert bench.EN_NET in re.search(r"^write codeshift.raw .*$", deck, re.M).group(0).split()


def test_pulse_timing():
    code = bench.CODES[bench.PULSE_SHIFT - 1]
    s = bench.segments((code,), pulse=True)[0]
    assert s.en_fall == pytest.approx(s.win1[1])
    assert s.en_rise - s.en_fall == pytest.approx(1e-6)
    assert s.end - s.en_rise == pytest.approx(2.5e-6)
    assert bench.stop_time((code,), True) == pytest.approx(bench.stop_time((code,)) + 3.5e-6)
    assert bench.segments((code,))[0].en_fall is None
    _, _, en, fbon, drv = (parse_pwl(x) for x in bench.sources((code,), pulse=True))
    for t, level in ((s.win1[1] - 1e-9, 1.0), (s.en_fall + 0.5e-6, 0.0), (s.en_rise + 10e-9, 1.0),
                     (s.end, 1.0)):
        assert float(np.interp(t, *en)) == level
    # gate closed and IN- released throughout
    for t in (s.en_fall + 0.5e-6, s.end):
        assert (float(np.interp(t, *fbon)), float(np.interp(t, *drv))) == (1.0, 0.0)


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
    assert rc == 1 and "before the end of its last shift" in out.err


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


def _figures(text):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_en_pulse_known_answer(tmp_path, capsys):
    # S, M3..M0 of -15 all high; the last net (C1) passes its low level 57 ns after EN's edge,
    # EN passes mid-rail 2.5 ns after it: 54.5 ns. OUT is back 0.7 us (+ 1 ns edge) after EN rose
    # through mid-rail; timed from EN falling it would read 1.7 us, from the source edge 0.6975.
    delays = (20e-9, 10e-9, 30e-9, 50e-9, 5e-9)
    rc, out = run_main(tmp_path, record(-150e-6, 300e-6, shift=bench.PULSE_SHIFT, delays=delays,
                                        back=0.7e-6), capsys)
    assert rc == 0, out.err
    f = _figures(out.out)
    assert f["en_clear_ns"] == pytest.approx(54.5, abs=0.3)
    assert f["en_return_us"] == pytest.approx(0.7005, abs=0.002)
    assert f["code_errors"] == 0 and f["step_uv"] == pytest.approx(300.0, abs=0.05)


def test_en_return_band_and_reference(tmp_path, capsys):
    # 20 mV falling over 1 us reaches 1 mV above the code-0 value 0.95 us into the ramp; a 2 mV
    # band would read 0.9 us, and a reference at VDD/2 (0.4 mV above it) 0.97 us
    rc, out = run_main(tmp_path, record(-400e-6, 300e-6, shift=bench.PULSE_SHIFT, back=0.2e-6,
                                        ramp=1e-6), capsys)
    assert rc == 0, out.err
    assert _figures(out.out)["en_return_us"] == pytest.approx(1.15, abs=0.002)


@pytest.mark.parametrize("late", [0, 4])
def test_en_clear_takes_the_last_net_in_either_order(tmp_path, capsys, late):
    delays = [10e-9] * 5
    delays[late] = 80e-9
    cols = record(0.0, 300e-6, shift=bench.PULSE_SHIFT, delays=delays)
    rc, out = run_main(tmp_path, cols, capsys)
    assert rc == 0, out.err
    assert _figures(out.out)["en_clear_ns"] == pytest.approx(84.5, abs=0.3)


def test_other_shifts_print_no_pulse_figures(tmp_path, capsys):
    shift = 1 if bench.PULSE_SHIFT != 1 else 2
    rc, out = run_main(tmp_path, record(0.0, 300e-6, shift=shift), capsys)
    assert rc == 0 and "en_clear_ns" not in out.out and "en_return_us" not in out.out


def test_code_back_after_en_counts(tmp_path, capsys):
    rc, out = run_main(tmp_path, record(0.0, 300e-6, shift=bench.PULSE_SHIFT, end_code=-5), capsys)
    assert rc == 0 and _figures(out.out)["code_errors"] == 1


def test_en_pulse_missing_or_garbled_fails(tmp_path, capsys):
    shift = bench.PULSE_SHIFT
    cases = []
    cols = record(0.0, 300e-6, shift=shift)
    del cols["enn"]
    cases.append((cols, "enn"))
    cols = record(0.0, 300e-6, shift=shift)
    fall = bench.segments((bench.CODES[shift - 1],), True)[0].en_fall
    cols["enn"] = np.where(cols["time"] > fall, 0.0, cols["enn"])
    cases.append((cols, "EN does not fall and rise"))
    cases.append((record(0.0, 300e-6, shift=shift, delays=(20e-9, 2e-6, 20e-9, 20e-9, 20e-9)),
                  "still at"))
    cases.append((record(0.0, 300e-6, shift=shift, back=5e-6), "not settled"))
    cols = record(0.0, 300e-6, shift=shift)
    cols["v(o)"] = np.where(cols["time"] > 12e-6, np.nan, cols["v(o)"])
    cases.append((cols, ""))
    for cols, message in cases:
        rc, out = run_main(tmp_path, cols, capsys)
        assert rc == 1 and message in out.err and "en_return_us" not in out.out
