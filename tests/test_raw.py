"""Tests of sika_meas.raw on ngspice raw files made by tests/cases/make_raw_cases.sh."""

import re
from pathlib import Path

import numpy as np
import pytest

from sika_meas.raw import RawError, read_raw, read_raw_plots

CASES = Path(__file__).parent / "cases"
TRAN = {"binary": CASES / "rc_tran.binary.rawfile", "ascii": CASES / "rc_tran.ascii.rawfile"}
AC = {"binary": CASES / "rc_ac.binary.rawfile", "ascii": CASES / "rc_ac.ascii.rawfile"}
TWO = CASES / "rc_two_plots.binary.rawfile"
TAU, TR, T1 = 100e-9, 1e-9, 0.5e-6  # the deck's RC time constant, edge time and step time


def rc_step(t):
    """v(b) of the deck after its edge: the RC response to a 1 V ramp of TR."""
    return 1 - (TAU / TR) * (np.exp(TR / TAU) - 1) * np.exp(-(t - T1) / TAU)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_tran_known_signal(form):
    p = read_raw(TRAN[form])
    assert p.plotname == "Transient Analysis" and p.scale == "time"
    assert list(p) == ["time", "v(a)", "v(b)", "v(d)"]
    t = p["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(2e-6) and np.all(np.diff(t) > 0)
    # The drive: 0 before the step, 1 V after its 1 ns edge; v(c) = 1 - v(a) makes v(d) = 1 - v(b).
    assert np.all(p["v(a)"][t < T1] == 0)
    assert np.allclose(p["v(a)"][t > T1 + TR], 1.0)
    late = t > T1 + TR
    assert np.max(np.abs(p["v(b)"][late] - rc_step(t[late]))) < 2e-3
    assert np.allclose(p["v(b)"] + p["v(d)"], 1.0, atol=1e-9)
    # A factor of 2 in time would miss by far more than the 2 mV above.
    assert np.max(np.abs(p["v(b)"][late] - rc_step(T1 + 2 * (t[late] - T1)))) > 0.1


def test_binary_and_ascii_agree():
    b, a = read_raw(TRAN["binary"]), read_raw(TRAN["ascii"])
    for k in b:
        assert np.allclose(b[k], a[k], rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_complex(form):
    p = read_raw(AC[form])
    assert p.complex and p.scale == "frequency"
    f = p["frequency"]
    assert f.dtype.kind == "f" and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)
    h = 1 / (1 + 2j * np.pi * f * TAU)
    assert np.allclose(p["v(b)"], h, rtol=1e-9, atol=0)
    # The imaginary part is negative (a lag): a conjugated reading would fail.
    assert np.all(p["v(b)"].imag < 0)


def test_two_plots_last_by_default_or_by_index():
    plots = read_raw_plots(TWO)
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert read_raw(TWO).plotname == "AC Analysis"
    first = read_raw(TWO, plot=0)
    assert first.scale == "time" and len(first["time"]) == len(read_raw(TRAN["binary"])["time"])
    with pytest.raises(RawError):
        read_raw(TWO, plot=2)


def test_missing_vector_names_the_others():
    p = read_raw(TRAN["binary"])
    with pytest.raises(RawError, match="v\\(out\\)"):
        p["v(out)"]


def test_names_lower_cased(tmp_path):
    text = TRAN["ascii"].read_text().replace("\tv(b)\tvoltage", "\tV(B)\tvoltage")
    f = tmp_path / "upper.rawfile"
    f.write_text(text)
    assert "v(b)" in read_raw(f)


# ---- inputs that must fail ---------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "nothing.raw")


@pytest.mark.parametrize("content", [b"", b"\n  \n"])
def test_empty_file(tmp_path, content):
    f = tmp_path / "empty.raw"
    f.write_bytes(content)
    with pytest.raises(RawError, match="empty"):
        read_raw(f)


@pytest.mark.parametrize("cut", [8, 1000, 0.5])
def test_truncated_binary(tmp_path, cut):
    data = TRAN["binary"].read_bytes()
    n = int(len(data) * cut) if isinstance(cut, float) else len(data) - cut
    f = tmp_path / "cut.raw"
    f.write_bytes(data[:n])
    with pytest.raises(RawError, match="truncated"):
        read_raw(f)


def test_truncated_in_header(tmp_path):
    data = TRAN["binary"].read_bytes()
    f = tmp_path / "cut.raw"
    f.write_bytes(data[:data.index(b"Variables:") + 20])
    with pytest.raises(RawError):
        read_raw(f)


def test_truncated_ascii(tmp_path):
    lines = TRAN["ascii"].read_text().splitlines(keepends=True)
    f = tmp_path / "cut.raw"
    f.write_text("".join(lines[:-40]))
    with pytest.raises(RawError, match="truncated"):
        read_raw(f)


def _edit_ascii(tmp_path, old, new, count=1, src=None):
    text = (src or TRAN["ascii"]).read_text()
    assert old in text
    f = tmp_path / "edited.raw"
    f.write_text(text.replace(old, new, count))
    return f


def test_garbled_ascii_value(tmp_path):
    text = TRAN["ascii"].read_text()
    lines = text.splitlines(keepends=True)
    i = len(lines) // 2
    while not lines[i].startswith("\t"):
        i += 1
    lines[i] = "\t5.12e-0x3\n"
    f = tmp_path / "garbled.raw"
    f.write_text("".join(lines))
    with pytest.raises(RawError, match="does not parse"):
        read_raw(f)


def test_garbled_ascii_missing_line(tmp_path):
    lines = TRAN["ascii"].read_text().splitlines(keepends=True)
    i = len(lines) // 2
    while not lines[i].startswith("\t"):
        i += 1
    del lines[i]  # one value of one point gone: the following point indices slip
    f = tmp_path / "garbled.raw"
    f.write_text("".join(lines))
    with pytest.raises(RawError):
        read_raw(f)


def test_garbled_ascii_point_index(tmp_path):
    with pytest.raises(RawError, match="numbered"):
        read_raw(_edit_ascii(tmp_path, "\n 200\t", "\n 201\t"))


def test_garbled_binary_bytes_in_header(tmp_path):
    data = bytearray(TRAN["binary"].read_bytes())
    i = data.index(b"No. Points")
    data[i:i + 10] = b"\xff\xfe\x00garbage"
    f = tmp_path / "garbled.raw"
    f.write_bytes(bytes(data))
    with pytest.raises(RawError):
        read_raw(f)


@pytest.mark.parametrize("old,new,msg", [
    ("No. Variables: 4", "No. Variables: four", "not an integer"),
    ("No. Variables: 4", "No. Variables: 5", "5 variables, 4 are listed"),
    ("No. Variables: 4", "No. Variables: 3", "3 variables, 4 are listed"),
    ("Flags: real", "Flags: rael", "neither real nor complex"),
    ("Plotname: Transient Analysis", "Plot name Transient Analysis", "does not parse"),
    ("\t2\tv(b)\tvoltage", "\t2\tv(b)", "does not parse"),
    ("\t2\tv(b)\tvoltage", "\t2\tv(a)\tvoltage", "repeated"),
])
def test_header_faults(tmp_path, old, new, msg):
    with pytest.raises(RawError, match=msg):
        read_raw(_edit_ascii(tmp_path, old, new))


def test_header_fault_in_binary(tmp_path):
    data = TRAN["binary"].read_bytes().replace(b"No. Variables: 4", b"No. Variables: 5", 1)
    f = tmp_path / "bad.raw"
    f.write_bytes(data)
    with pytest.raises(RawError, match="5 variables, 4 are listed"):
        read_raw(f)


def _points(path):
    """The header's point count (it depends on the ngspice version that wrote the case)."""
    m = re.search(rb"No\. Points: (\d+)", path.read_bytes())
    return int(m.group(1))


def test_point_count_too_small_binary(tmp_path):
    n = _points(TRAN["binary"])
    data = TRAN["binary"].read_bytes().replace(
        b"No. Points: %d" % n, b"No. Points: %d" % (n - 1), 1)
    f = tmp_path / "bad.raw"
    f.write_bytes(data)
    with pytest.raises(RawError, match="not a plot"):
        read_raw(f)


def test_point_count_too_small_ascii(tmp_path):
    n = _points(TRAN["ascii"])
    with pytest.raises(RawError, match="data after"):
        read_raw(_edit_ascii(tmp_path, f"No. Points: {n}", f"No. Points: {n - 1}"))


def test_nan_in_ascii(tmp_path):
    lines = TRAN["ascii"].read_text().splitlines(keepends=True)
    i = len(lines) // 3
    while not lines[i].startswith("\t"):
        i += 1
    lines[i] = "\tnan\n"
    f = tmp_path / "nan.raw"
    f.write_text("".join(lines))
    with pytest.raises(RawError, match="non-finite"):
        read_raw(f)


def test_nan_in_binary(tmp_path):
    data = bytearray(TRAN["binary"].read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    k = start + 8 * (4 * 200 + 2)  # point 200, v(b)
    data[k:k + 8] = np.array([np.nan], dtype="<f8").tobytes()
    f = tmp_path / "nan.raw"
    f.write_bytes(bytes(data))
    with pytest.raises(RawError, match="non-finite.*v\\(b\\)"):
        read_raw(f)


def test_complex_value_without_imaginary_part(tmp_path):
    text = AC["ascii"].read_text()
    lines = text.splitlines(keepends=True)
    i = len(lines) - 2
    lines[i] = "\t" + lines[i].strip().split(",")[0] + "\n"
    f = tmp_path / "bad.raw"
    f.write_text("".join(lines))
    with pytest.raises(RawError, match="does not parse"):
        read_raw(f)
