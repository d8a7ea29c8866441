"""Tests of sika_meas.bench: the kit-cell include, failure detection, a batch run (needs ngspice)."""

import shutil

import pytest

from sika_meas.bench import KIT_CELLS, BenchError, kit_include, ngspice_failed, run_batch


def test_kit_include_only_where_cells_are_missing():
    assert kit_include("* cells\n.subckt bias VDD VSS\n.ends\n") == f".include {KIT_CELLS}\n"
    assert kit_include(".SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n") == ""


def test_failure_text():
    assert ngspice_failed("Error: no such vector v(x)")
    assert ngspice_failed("doAnalyses: TRAN:  Timestep too small")
    assert not ngspice_failed("No. of Data Rows : 1225\nNote: Simulation executed")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_batch_divider_and_failure(tmp_path):
    good = tmp_path / "d.sp"
    good.write_text("divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    out = run_batch(good, tmp_path, tmp_path / "d.log")
    assert "v(b) = 7.500000e-01" in out and (tmp_path / "d.log").read_text() == out
    bad = tmp_path / "b.sp"
    bad.write_text("missing subckt\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError):
        run_batch(bad, tmp_path, tmp_path / "b.log")
