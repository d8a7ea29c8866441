"""Tests of sika_meas.bench: the kit-cell include, failure detection, the kit's settings, a batch
run (needs ngspice)."""

import shutil

import pytest

from sika_meas.bench import (KIT_CELLS, PROBE, BenchError, check_settings, kit_include,
                             ngspice_failed, run_batch, with_probe, write_kit_spiceinit)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

DIVIDER = "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def session(tmp_path, monkeypatch, init_lines=None):
    """Point ngspice at tmp_path/init: the kit's .spiceinit, given lines, or none at all."""
    init = tmp_path / "init"
    if init_lines is None:
        write_kit_spiceinit(init)
    else:
        init.mkdir()
        if init_lines:
            (init / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    (tmp_path / "home").mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("HOME", str(tmp_path / "home"))


def test_kit_include_only_where_cells_are_missing():
    assert kit_include("* cells\n.subckt bias VDD VSS\n.ends\n") == f".include {KIT_CELLS}\n"
    assert kit_include(".SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n") == ""


def test_failure_text():
    assert ngspice_failed("Error: no such vector v(x)")
    assert ngspice_failed("doAnalyses: TRAN:  Timestep too small")
    assert not ngspice_failed("No. of Data Rows : 1225\nNote: Simulation executed")


def test_settings_answer():
    check_settings("Circuit: x\nngbehavior = hsa\n")
    for text in ("ngbehavior = hs\n", "ngbehavior =\n", "ngbehavior = hsal\n", "nothing here\n",
                 "ngbehavior = hsa\nngbehavior = ps\n", "ngbehavior = ps\nngbehavior = hsa\n",
                 "Error: ngbehavior: no such variable.\n"):
        with pytest.raises(BenchError, match="kit's settings"):
            check_settings(text)


def test_probe_goes_first_in_control_once():
    once = with_probe(DIVIDER)
    assert once.count(PROBE) == 1
    assert once.index(".control") < once.index(PROBE) < once.index("\nop\n")
    assert with_probe(once) == once
    with pytest.raises(BenchError, match=r"\.control"):
        with_probe("no control\nv1 a 0 1\nr1 a 0 1\n.op\n.end\n")


def test_kit_spiceinit_sets_hsa_and_one_thread(tmp_path):
    text = (write_kit_spiceinit(tmp_path / "i") / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in text and "set num_threads=1" in text


@needs_ngspice
def test_run_batch_divider_and_failure(tmp_path, monkeypatch):
    session(tmp_path, monkeypatch)
    good = tmp_path / "d.sp"
    good.write_text(DIVIDER)
    out = run_batch(good, tmp_path, tmp_path / "d.log")
    assert "v(b) = 7.500000e-01" in out and (tmp_path / "d.log").read_text() == out
    assert "ngbehavior = hsa" in out and PROBE in good.read_text()
    bad = tmp_path / "b.sp"
    bad.write_text("missing subckt\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError):
        run_batch(bad, tmp_path, tmp_path / "b.log")


@needs_ngspice
@pytest.mark.parametrize("init", [[], ["set ngbehavior=ps"], ["set ng_nomodcheck"]])
def test_run_batch_without_kit_settings_fails(tmp_path, monkeypatch, init):
    session(tmp_path, monkeypatch, init)
    deck = tmp_path / "d.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(BenchError, match="without the kit's settings"):
        run_batch(deck, tmp_path, tmp_path / "d.log")
