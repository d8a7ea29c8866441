"""Tests of the command line (python3 -m sika_meas.cli): figures printed, failures exit non-zero."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TRAN = ROOT / "tests" / "cases" / "rc_tran.binary.rawfile"


def cli(*args):
    return subprocess.run([sys.executable, "-m", "sika_meas.cli", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figure(out, name):
    for line in out.splitlines():
        k, _, v = line.partition("=")
        if k.strip() == name:
            return float(v)
    raise AssertionError(f"no {name} in {out!r}")


def test_settle():
    r = cli("settle", TRAN, "--node", "v(b)", "--t0", "0.5e-6", "--band", "1e-3", "--name", "wake_s")
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "wake_s") == pytest.approx(691.3e-9, abs=2e-9)


def test_vos_sign():
    # v(d) - v(b) over 1.5..2 us, both steps settled: 0 V - 1 V (OUT minus INP, not the reverse)
    r = cli("vos", TRAN, "--out", "v(d)", "--inp", "v(b)", "--start", "1.5e-6", "--stop", "2e-6")
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "vos_v") == pytest.approx(-1.0, abs=1e-4)


def test_codes_and_pins():
    r = cli("first-code", "--vos0", "900e-6", "--s-nom", "300e-6")
    assert r.returncode == 0 and figure(r.stdout, "c1") == -3
    r = cli("second-code", "--c1", "-3", "--vos-c1", "400e-6", "--step", "300e-6")
    assert r.returncode == 0 and figure(r.stdout, "c2") == -4
    r = cli("pins", "-5")
    assert r.returncode == 0
    assert [figure(r.stdout, k) for k in ("s", "m3", "m2", "m1", "m0")] == [1, 0, 1, 0, 1]


@pytest.mark.parametrize("args", [
    ("settle", "tests/cases/no_such.rawfile", "--node", "v(b)", "--t0", "0.5e-6", "--band", "1e-3"),
    ("settle", TRAN, "--node", "v(out)", "--t0", "0.5e-6", "--band", "1e-3"),
    ("settle", TRAN, "--node", "v(b)", "--t0", "0.5e-6", "--band", "1e-3", "--final", "0.5"),
    ("vos", TRAN, "--out", "v(b)", "--inp", "v(a)", "--start", "1e-6", "--stop", "3e-6"),
    ("first-code", "--vos0", "nan", "--s-nom", "300e-6"),
    ("pins", "16"),
])
def test_failures_exit_non_zero(args):
    r = cli(*args)
    assert r.returncode == 1 and "error" in r.stderr and r.stdout == ""


def test_garbled_raw_exits_non_zero(tmp_path):
    f = tmp_path / "garbled.rawfile"
    f.write_bytes(TRAN.read_bytes()[:5000])
    r = cli("mean", f, "--node", "v(b)", "--start", "1e-6", "--stop", "2e-6")
    assert r.returncode == 1 and "truncated" in r.stderr


def test_bad_arguments_exit_non_zero():
    assert cli("settle", TRAN, "--node", "v(b)").returncode == 2


def test_settle_scaled_to_us():
    r = cli("settle", TRAN, "--node", "v(b)", "--t0", "0.5e-6", "--band", "1e-3", "--name", "wake_us",
            "--scale", "1e6")
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "wake_us") == pytest.approx(0.6913, abs=0.002)


def test_crossings_summed_over_nodes():
    # v(b) rises through 0.5 V once and v(d) falls through it once (two RC steps)
    r = cli("crossings", TRAN, "--nodes", "v(b)", "v(d)", "--level", "0.5", "--t-from", "0")
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "crossings") == 2
    r = cli("crossings", TRAN, "--nodes", "v(b)", "--level", "0.5", "--t-from", "0")
    assert figure(r.stdout, "crossings") == 1


def test_crossings_missing_node_or_file_fails():
    assert cli("crossings", TRAN, "--nodes", "v(nope)", "--level", "0.5", "--t-from", "0").returncode == 1
    assert cli("crossings", "tests/cases/no_such.rawfile", "--nodes", "v(b)", "--level", "0.5",
               "--t-from", "0").returncode == 1


def test_settle_expect_final_value():
    # v(b) is an RC step to 1 V: within 1 mV of 1.0 passes, of 0.9 fails (settled but wrong)
    base = ("settle", TRAN, "--node", "v(b)", "--t0", "0.5e-6", "--band", "1e-3")
    assert cli(*base, "--expect", "1.0", "--tolerance", "3e-3").returncode == 0
    r = cli(*base, "--expect", "0.9", "--tolerance", "3e-3")
    assert r.returncode == 1 and "not within" in r.stderr
    assert cli(*base, "--expect", "1.0").returncode == 2
