"""Tests of the tester bench's own functions (benches/tester.py): pass timing, deck text and the
measurement of one pass from its raw file. The procedure's decisions are tested in
tests/test_tester.py; these tests run no simulator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import tester as bench  # noqa: E402
from sika_meas.pattern import decode_pwl, parse_pwl, shift_bits  # noqa: E402
from sika_meas.raw import RawError, read_raw  # noqa: E402
from rawcase import write_ascii_raw  # noqa: E402

VDD = 1.8
NAMES = ["time", "v(o)", "v(xb.inp)", "v(n)"] + [f"v(xb.xdut.{n})" for n in bench.CODE_NETS]


def pass_columns(code, vos0, vos_code, vdiff, held_bits=(0, 0, 0, 0, 0)):
    """A made-up pass: IN+ at VDD/2, OUT = IN+ + Vos(0) up to the shift, then + Vos(code);
    IN- = OUT - vdiff; controller code nets at held_bits."""
    tm = bench.pass_timing(code)
    t = np.linspace(0.0, bench.stop_time(tm), 4001)
    vi = np.full_like(t, VDD / 2)
    split = (tm.t_open + tm.win1[0]) / 2 if code else bench.stop_time(tm)
    vo = vi + np.where(t < split, vos0, vos_code if code else vos0)
    cols = {"time": t, "v(o)": vo, "v(xb.inp)": vi, "v(n)": vo - vdiff}
    for n, b in zip(bench.CODE_NETS, held_bits):
        cols[f"v(xb.xdut.{n})"] = np.full_like(t, VDD * b)
    return cols


def test_timing_measure0_and_shift():
    m0 = bench.pass_timing(0)
    assert m0.win0 == pytest.approx((6e-6, 16e-6))
    assert m0.win1 is None and m0.end == pytest.approx(16e-6)
    assert bench.stop_time(m0) == pytest.approx(16.01e-6)
    sh = bench.pass_timing(-7)
    # open the gate, then drive IN-, pattern, release IN-, then close the gate
    assert m0.win0[1] <= sh.t_open < sh.t_drive < sh.t0
    assert sh.t_end == pytest.approx(sh.t0 + 37 * 100e-9 + 2e-9)
    assert sh.t_end < sh.t_release < sh.t_close
    assert sh.win1[0] == pytest.approx(sh.t_close + 5e-6)
    assert sh.win1[1] - sh.win1[0] == pytest.approx(10e-6)
    assert sh.end == sh.win1[1]


def test_timing_of_another_window():
    sh = bench.pass_timing(3, t_win=2e-6)
    assert sh.win0 == pytest.approx((6e-6, 8e-6)) and sh.win1[1] - sh.win1[0] == pytest.approx(2e-6)
    assert sh.t_open == pytest.approx(8e-6)
    with pytest.raises(ValueError):
        bench.pass_timing(3, t_win=0.0)


@pytest.mark.parametrize("bad", [16, -16, 1.0, True, None])
def test_timing_rejects_bad_codes(bad):
    with pytest.raises(ValueError):
        bench.pass_timing(bad)


def test_sources_decode_to_the_shift_bits():
    inp, en, fbon, fbonb, inn, drv = bench.pass_sources(-5, VDD)
    assert decode_pwl(inp, inn, VDD) == shift_bits(-5)
    tm = bench.pass_timing(-5)
    t, v = parse_pwl(fbon)
    assert np.interp(tm.win0[0], t, v) == VDD and np.interp(tm.win1[0], t, v) == VDD
    assert np.interp(tm.t0, t, v) == 0.0  # gate open during the pattern
    t, v = parse_pwl(drv)
    assert np.interp(tm.t0, t, v) == VDD and np.interp(tm.t_close, t, v) == 0.0
    assert np.interp(tm.win1[0], t, v) == 0.0  # IN- released before the measurement


def test_measure0_sources_are_idle():
    inp, en, fbon, fbonb, inn, drv = bench.pass_sources(0, VDD)
    for text, level in ((inp, VDD / 2), (fbon, VDD), (fbonb, 0.0), (inn, VDD / 2), (drv, 0.0)):
        assert set(parse_pwl(text)[1]) == {level}
    t, v = parse_pwl(en)
    assert np.interp(0.9e-6, t, v) == 0.0 and np.interp(1.1e-6, t, v) == VDD


def element_lines(text):
    return [line.split()[0] for line in text.splitlines()[1:]
            if line and line[0].lower() in "vxbrcm"]


def test_deck_elements_same_in_every_pass():
    # the same part in every pass: same elements in the same order, whatever the code
    decks = [bench.deck_text(c, VDD, "/h.spice", "/n.spice", "", "/r.raw") for c in (0, 3, -15)]
    assert element_lines(decks[0]) == element_lines(decks[1]) == element_lines(decks[2])
    assert ".include /h.spice" in decks[0] and ".include /n.spice" in decks[0]
    assert "write /r.raw v(o) v(xb.inp) v(n)" in decks[1]


def test_measure_pass_known_answer(tmp_path):
    raw = tmp_path / "p.raw"
    write_ascii_raw(raw, pass_columns(-3, 700e-6, -170e-6, 12e-6, held_bits=(1, 0, 0, 1, 1)))
    vos0, vosc, vdiff, held = bench.measure_pass(read_raw(raw), -3, VDD)
    assert vos0 == pytest.approx(700e-6, abs=1e-9)
    assert vosc == pytest.approx(-170e-6, abs=1e-9)
    assert vdiff == pytest.approx(12e-6, abs=1e-9)
    assert held == -3


def test_measure_pass_measure0(tmp_path):
    raw = tmp_path / "p.raw"
    write_ascii_raw(raw, pass_columns(0, -250e-6, None, 3e-6))
    vos0, vosc, vdiff, held = bench.measure_pass(read_raw(raw), 0, VDD)
    assert vos0 == pytest.approx(-250e-6, abs=1e-9) and vosc is None and held == 0


def test_measure_pass_record_too_short(tmp_path):
    # a measure0 record cannot serve a shift pass: its second window lies outside it
    raw = tmp_path / "p.raw"
    write_ascii_raw(raw, pass_columns(0, 100e-6, None, 1e-6))
    with pytest.raises(Exception):
        bench.measure_pass(read_raw(raw), 4, VDD)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError):
        bench.measure_pass(read_raw(tmp_path / "none.raw"), 0, VDD)


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "p.raw"
    write_ascii_raw(raw, pass_columns(2, 100e-6, 300e-6, 1e-6))
    text = raw.read_text().splitlines()
    text[len(text) // 2] = "\tgarbage"
    raw.write_text("\n".join(text) + "\n")
    with pytest.raises(RawError):
        read_raw(raw)


def test_truncated_raw_fails(tmp_path):
    raw = tmp_path / "p.raw"
    write_ascii_raw(raw, pass_columns(2, 100e-6, 300e-6, 1e-6))
    text = raw.read_text()
    raw.write_text(text[: len(text) // 2])
    with pytest.raises(RawError):
        read_raw(raw)


def test_raw_without_a_vector_fails(tmp_path):
    raw = tmp_path / "p.raw"
    cols = pass_columns(0, 100e-6, None, 1e-6)
    del cols["v(n)"]
    write_ascii_raw(raw, cols)
    with pytest.raises(RawError):
        bench.measure_pass(read_raw(raw), 0, VDD)


def test_ngspice_failure_patterns():
    assert bench.ngspice_failed("Error: no such vector v(x)")
    assert bench.ngspice_failed("doAnalyses: TRAN:  Timestep too small")
    assert not bench.ngspice_failed("No. of Data Rows : 1225\nNote: Simulation executed")
