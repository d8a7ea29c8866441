"""Tests of sika_meas.offset_terms and the offset_terms bench's comparison; no simulator."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset_terms as bench  # noqa: E402
from sika_meas.offset_terms import (Mos, Resistor, TermsError, body_sigma, compare, find_mos,  # noqa: E402
                                    find_resistor, head_sigma, instance_of, mos_area, mos_sigma,
                                    read_cells, read_terms, subckt_ports, term)

CASES = ROOT / "tests/cases"
SCH = (CASES / "offset_terms_schematic.spice").read_text()
EXT = (CASES / "offset_terms_extracted.spice").read_text()
TOP = (CASES / "offset_terms_top.spice").read_text()
N_LVT = "sky130_fd_pr__nfet_01v8_lvt"
MN1 = Mos("MN1", "stage", N_LVT, "INP", ("OUTP", "TAIL"))
MN2 = Mos("MN2", "stage", N_LVT, "INN", ("TAIL", "OUTN"))
RL1 = Resistor("RL1", "stage", "sky130_fd_pr__res_high_po", ("OUTP", "VDD"))
RL2 = Resistor("RL2", "stage", "sky130_fd_pr__res_high_po", ("OUTN", "VDD"))


def stage(text):
    return read_cells(text)["stage"]


# ---- netlists --------------------------------------------------------------------------------

def test_units_of_a_pair_on_both_netlists():
    sch, ext = stage(SCH), stage(EXT)
    assert [e.name for e in find_mos(sch, MN1)] == ["xmn1"]
    assert [e.name for e in find_mos(ext, MN1)] == ["x0", "x2", "x5", "x7"]   # dummy x1 left out
    assert [e.name for e in find_mos(ext, MN2)] == ["x3", "x4", "x6", "x8"]
    # the whole device's area, so the same sigma on both
    assert mos_area(find_mos(sch, MN1)) == mos_area(find_mos(ext, MN1)) == 80
    assert mos_sigma(5.456e-3, find_mos(ext, MN1)) == pytest.approx(5.456e-3 / math.sqrt(80))


def test_a_continued_line_and_quoted_expressions_are_read():
    (mn1,) = find_mos(stage(SCH), MN1)
    assert mn1.nets == ("outp", "inp", "tail", "vss")
    assert mn1.params["w"] == "40" and mn1.params["m"] == "1" and "as" in mn1.params
    (mn2,) = find_mos(stage(SCH.replace("l=2 w=40 nf=4 mult", "l = 2 w= 40 nf=4 mult")), MN2)
    assert mn2.params["l"] == "2" and mn2.params["w"] == "40"


def test_resistor_whole_and_in_segments():
    sch, ext = stage(SCH), stage(EXT)
    ports = subckt_ports(EXT, "stage")
    assert [e.name for e in find_resistor(sch, subckt_ports(SCH, "stage"), RL1)] == ["xrl1"]
    assert sorted(e.name for e in find_resistor(ext, ports, RL1)) == ["x10", "x11"]  # not dummy x12
    assert sorted(e.name for e in find_resistor(ext, ports, RL2)) == ["x13", "x14"]
    whole = find_resistor(sch, subckt_ports(SCH, "stage"), RL1)
    split = find_resistor(ext, ports, RL1)
    # the bodies' sigma is the whole resistor's; two heads together are sqrt(2) tighter
    assert body_sigma(0.0206, whole) == pytest.approx(body_sigma(0.0206, split)) \
        == pytest.approx(0.0206 / math.sqrt(2.85 * 74))
    assert head_sigma(0.063, whole) / head_sigma(0.063, split) == pytest.approx(math.sqrt(2))
    # w given on the instance (RL2 of the schematic) is read in place of the model's name
    assert body_sigma(0.0206, find_resistor(sch, subckt_ports(SCH, "stage"), RL2)) \
        == pytest.approx(body_sigma(0.0206, whole))


def test_a_device_not_in_the_netlist_fails():
    with pytest.raises(TermsError, match="no sky130_fd_pr__pfet_01v8"):
        find_mos(stage(EXT), Mos("MP1", "stage", "sky130_fd_pr__pfet_01v8", "INP", ("OUTP", "TAIL")))
    with pytest.raises(TermsError, match="with gate INN"):
        find_mos(stage(EXT), Mos("MN1", "stage", N_LVT, "INN", ("OUTP", "TAIL")))
    with pytest.raises(TermsError, match="from OUTP to VSS"):
        find_resistor(stage(EXT), subckt_ports(EXT, "stage"),
                      Resistor("R", "stage", "sky130_fd_pr__res_high_po", ("OUTP", "VSS")))


def test_a_chain_through_a_port_is_not_one_resistor():
    text = EXT.replace("X11 n_a OUTP", "X11 OUTN OUTP").replace("X10 VDD n_a", "X10 VDD OUTN")
    with pytest.raises(TermsError, match="RL1"):
        find_resistor(stage(text), subckt_ports(text, "stage"), RL1)


def test_units_that_share_a_draw_or_differ_fail():
    with pytest.raises(TermsError, match="m=2"):
        find_mos(stage(SCH.replace("nf=4 mult=1 m=1", "nf=4 mult=1 m=2")), MN2)
    with pytest.raises(TermsError, match="different lengths"):
        find_mos(stage(EXT.replace("X7 OUTP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2",
                                   "X7 OUTP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1")), MN1)
    with pytest.raises(TermsError, match="not a plain number"):
        find_mos(stage(SCH.replace("l=2 w=40 nf=4 mult", "l=2 w='2*20' nf=4 mult")), MN2)


@pytest.mark.parametrize("text,message", [
    (".subckt a x\nX1 x y\n", "no .ends"),
    (".ends a\n", ".ends without .subckt"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "inside"),
    ("+ w=1\n", "continuation"),
    (".subckt a x\n.ends a\n.subckt a x\n.ends a\n", "defined twice"),
    (".subckt\n", "without a name"),
    (".subckt a x\nX1 x\n.ends a\n", "without nets or model"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(TermsError, match=message):
        read_cells(text)


def test_instance_of_the_top():
    assert instance_of(TOP, "stage", top="top") == "xamp"
    with pytest.raises(TermsError, match="2 instances"):
        instance_of(TOP.replace("xbias VDD VSS bias", "xamp2 VDD VSS INP INN OUTP OUTN stage"), "stage", top="top")
    with pytest.raises(TermsError, match="0 instances"):
        instance_of(TOP, "trim_dac", top="top")
    with pytest.raises(TermsError, match="no subcircuit"):
        instance_of(TOP, "stage")


# ---- terms -----------------------------------------------------------------------------------

def test_term_known_answer():
    assert term([(1.0, 3.0), (-2.0, 4.0)]) == pytest.approx(math.sqrt(73))


@pytest.mark.parametrize("parts", [[], [(1.0, 0.0)], [(float("nan"), 1.0)], [(1.0, None)]])
def test_bad_terms_fail(parts):
    with pytest.raises(TermsError):
        term(parts)


# ---- terms files and the comparison ----------------------------------------------------------

def write(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return path


def test_read_terms(tmp_path):
    assert read_terms(write(tmp_path / "t.txt", {"a_uv": 1.5, "b": -2e-3})) == {"a_uv": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text", ["", "a = 1\na = 2\n", "a = 1\nterm b\n", "a = nan\n", "a = 1 uV\n"])
def test_garbled_terms_fail(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(TermsError):
        read_terms(tmp_path / "t.txt")
    with pytest.raises(TermsError, match="cannot read"):
        read_terms(tmp_path / "missing.txt")


@pytest.mark.parametrize("sch,ext,ok", [
    (100.0, 109.0, True), (109.0, 100.0, True),      # within 10 % of the schematic's, either way
    (100.0, 111.0, False), (111.0, 100.0, True),     # 100 is 9.9 % under 111
    (100.0, 89.0, False), (89.0, 100.0, False),      # 100 is 12.4 % over 89
])
def test_compare_unequal_in_both_orders(sch, ext, ok):
    rows, failures = compare({"tt": ({"t": sch}, {"t": ext})}, ["t"], [], 0.10)
    assert rows[0].ratio == pytest.approx(ext / sch)
    assert rows[0].passed is ok and (not failures) is ok


def test_compare_judges_only_the_compared():
    runs = {"tt": ({"t": 100.0, "off": 1e-6}, {"t": 100.0, "off": 5e-6})}
    rows, failures = compare(runs, ["t"], ["off"], 0.10)
    assert not failures and [r.judged for r in rows] == [True, False]


def test_compare_missing_or_zero_fails():
    _, failures = compare({"tt": ({"t": 1.0}, {})}, ["t"], [], 0.10)
    assert failures == ["tt: t missing on the extracted netlist"]
    _, failures = compare({"tt": ({}, {"t": 1.0}), "ff_hot": ({"t": 1.0}, {"t": 1.0})}, ["t"], ["u"], 0.10)
    assert len(failures) == 3 and "schematic" in failures[0]
    _, failures = compare({"tt": ({"t": 0.0}, {"t": 0.0})}, ["t"], [], 0.10)
    assert "zero on the schematic" in failures[0]
    with pytest.raises(TermsError):
        compare({}, ["t"], [], 0.10)


# ---- the bench's compare command --------------------------------------------------------------

def full_set(scale=1.0):
    figures = {f: 100.0 * scale for f in bench.compared_figures()}
    figures.update({f: 1.0 for f in bench.shown_figures()})
    return figures


def runs(tmp_path, sch, ext, corners=("tt", "ss_cold", "ff_hot")):
    for kind, figures in (("sch", sch), ("ext", ext)):
        for c in corners:
            write(tmp_path / kind / "spec/offset_terms" / c / "offset_terms.txt", figures)
    return ["compare", "--schematic", str(tmp_path / "sch"), "--extracted", str(tmp_path / "ext")]


def test_plan_compares_every_group():
    judged = {f.split("_")[1] for f in bench.compared_figures()}
    assert judged == set(bench.GROUPS)
    assert not set(bench.compared_figures()) & set(bench.shown_figures())


def test_bench_compare_passes_and_prints_one_table(tmp_path, capsys):
    assert bench.main(runs(tmp_path, full_set(), full_set(1.05))) == 0
    out = capsys.readouterr().out
    assert out.count("| tt | ") == len(bench.compared_figures()) + len(bench.shown_figures())
    assert "| 1.050 | yes, within 10 % |" in out and "no: no tail at VDD/2" in out


def test_bench_compare_fails_on_one_term(tmp_path, capsys):
    ext = full_set()
    ext["term_dac_p15_uv"] = 89.0
    assert bench.main(runs(tmp_path, full_set(), ext)) == 1
    assert "term_dac_p15_uv" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing figure", "garbled line", "missing corner"])
def test_bench_compare_fails_on_missing_or_garbled(tmp_path, damage):
    args = runs(tmp_path, full_set(), full_set())
    target = tmp_path / "ext/spec/offset_terms/ss_cold/offset_terms.txt"
    if damage == "missing figure":
        figures = full_set()
        del figures["term_ppair_low_uv"]
        write(target, figures)
    elif damage == "garbled line":
        target.write_text(target.read_text() + "term_loads_mid_uv 12\n")
    else:
        target.unlink()
    assert bench.main(args) == 1


def test_bench_fails_on_a_netlist_without_a_group():
    top = (ROOT / "src/sika_rail.spice").read_text()
    with pytest.raises(TermsError, match="no cell input_stage"):
        bench.resolve(".subckt bias VDD VSS\n.ends bias\n", top)
    text = ".subckt input_stage VDD VSS INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB\n.ends input_stage\n"
    with pytest.raises(TermsError, match="MN1"):
        bench.resolve(text, top)
