"""Tests of sika_meas.ngpipe on a resistor divider with known answers (needs ngspice)."""

import shutil

import pytest

from sika_meas.bench import write_kit_spiceinit
from sika_meas.ngpipe import NgPipe, NgPipeError

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

DECK = """divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let x_ = v(b) * 2
echo x_twice = $&x_
.endc
.end
"""


@pytest.fixture(autouse=True)
def kit_session(tmp_path, monkeypatch):
    """The kit's .spiceinit for every session here, and none in HOME."""
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(write_kit_spiceinit(tmp_path / "init")))
    (tmp_path / "home").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path / "home"))


def test_divider_values_and_alter(tmp_path):
    (tmp_path / "d.sp").write_text(DECK)
    with NgPipe(tmp_path) as ng:
        out = ng.run("source d.sp")
        assert ng.figure(out, "x_twice") == pytest.approx(1.5)
        assert ng.value("v(b)") == pytest.approx(0.75)
        ng.run("alter v1 dc = -2", "op")
        # a sign or a swapped node would show: b is 3/4 of a
        assert ng.value("v(b) - v(a)") == pytest.approx(0.5)
        assert ng.value("v(b)") == pytest.approx(-1.5)


def test_missing_vector_and_missing_file_fail(tmp_path):
    (tmp_path / "d.sp").write_text(DECK)
    with NgPipe(tmp_path) as ng:
        ng.run("source d.sp")
        with pytest.raises(NgPipeError):
            ng.value("v(nope)")
    with NgPipe(tmp_path) as ng:
        with pytest.raises(NgPipeError):
            ng.run("source no_such_deck.sp")


def test_garbled_deck_fails(tmp_path):
    (tmp_path / "g.sp").write_text("garbled\nv1 a 0 dc 1\nr1 a\n.control\nop\n.endc\n.end\n")
    with NgPipe(tmp_path) as ng:
        with pytest.raises(NgPipeError):
            ng.run("source g.sp")
            ng.value("v(a)")


def test_figure_missing_name():
    with pytest.raises(NgPipeError):
        NgPipe.figure(None, "a = 1\n", "b")


@pytest.mark.parametrize("init", ["", "set ngbehavior=ps\n"])
def test_session_without_kit_settings_fails(tmp_path, monkeypatch, init):
    (tmp_path / "bare").mkdir()
    (tmp_path / "bare" / ".spiceinit").write_text(init)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "bare"))
    with pytest.raises(NgPipeError, match="without the kit's settings"):
        NgPipe(tmp_path)
