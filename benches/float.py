#!/usr/bin/env python3
"""float: no node of the analog blocks floats with EN low (command bench)."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.bench import BenchError, kit_include, run_batch  # noqa: E402
from sika_meas.events import final_difference  # noqa: E402
from sika_meas.raw import read_raw  # noqa: E402

ANALOG = ("bias", "input_stage", "trim_dac", "trim_dec", "summing_stage", "output_stage", "schmitt")
SUPPLIES = {"vdd", "vss", "0"}
PREFIX = "xb.xdut"
# The fixture's nets in the decks below: VDD VB EN_S INP_S TS_S M3_S M2_S M1_S M0_S LK_S FBON
# FBONB OUTA OUT INN INN_S INN_DRV (EN low, lock low, code 0, gate closed, IN- not driven).
XB_NODES = "VDD VB 0 INP_S 0 0 0 0 0 0 VDD 0 OA O N 0 0"


def subckt_nets(text):
    """Nets of each .subckt in a SPICE text: {name: (ports, internal nets)}."""
    cells, name, ports, nets = {}, None, [], set()
    text = re.sub(r"'[^']*'", "''", re.sub(r"\n\+", " ", text))  # quoted parameter expressions
    lines = text.splitlines()
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            name, ports, nets = tok[1].lower(), [p.lower() for p in tok[2:] if "=" not in p], set()
        elif key.startswith(".ends"):
            if name:
                cells[name] = (ports, sorted(nets - set(ports)))
            name = None
        elif name and key[0] in "xmrcd":
            fields = [t for t in tok[1:] if "=" not in t]
            conn = fields[:-1] if key[0] == "x" else fields[:2 if key[0] in "rcd" else 4]
            nets.update(c.lower() for c in conn)
    return cells


def analog_nodes(cells, top_text, fixture_text):
    """Hierarchical names of every net of each analog block instance and of the top.

    The top's internal nets are PREFIX.net; its ports are the fixture's nets (xb.net), found
    from the fixture's xdut line."""
    top = subckt_nets(top_text)["sika_rail"]
    nodes = set(f"{PREFIX}.{n}" for n in top[1] if n not in SUPPLIES)
    fixture = re.search(r"^\.subckt bench_fixture\s.*?^\.ends", fixture_text.lower(), re.M | re.S)
    if not fixture:
        raise SystemExit("float: no bench_fixture subcircuit in the fixture")
    fixture_lines = fixture.group(0).splitlines()
    xdut = [l.split() for l in fixture_lines if l.startswith("xdut")]
    if len(xdut) != 1 or len(xdut[0]) != len(top[0]) + 2:
        raise SystemExit("float: the fixture's xdut line does not match the top's ports")
    fixture_ports = fixture_lines[0].split()[2:]
    outer = dict(zip(fixture_ports, XB_NODES.lower().split()))
    for n in xdut[0][1:-1]:
        if n in SUPPLIES:
            continue
        n = outer.get(n, f"xb.{n}")
        if n not in SUPPLIES:
            nodes.add(n)
    for line in top_text.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x") and tok[-1].lower() in ANALOG:
            ports, internal = cells[tok[-1].lower()]
            nodes.update(f"{PREFIX}.{tok[0].lower()}.{n}" for n in internal if n not in SUPPLIES)
    return sorted(nodes)


# A node held only by off devices or leakage keeps a memory of its start, so two uic starts
# (all nodes low, all high) end apart; a driven node forgets it.
# chgtol is raised from 1e-14 C because the all-high start of the extracted core at ff_hot
# stopped at 50 ps with the time step too small; charge is still conserved step to step.
def deck(env, vdd, nodes, high, raw, kit):
    ic = "".join(f".ic v({n})={vdd}\n" for n in nodes) if high else ""
    return f"""float {'all nodes high' if high else 'all nodes low'}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{kit}.include {ROOT}/src/sika_rail.spice
.include {ROOT}/build/tm_ctrl/tm_ctrl.spice
.include {ROOT}/benches/fixture.sp
vdd   VDD 0 {vdd}
vbs   VB 0 {vdd}
vin   INP_S 0 {vdd / 2}
xb {XB_NODES} bench_fixture
vo OA O 0
{ic}.option chgtol=1e-12
.control
set num_threads=1
tran 5n 6u uic
write {raw} {' '.join(f'v({n})' for n in nodes)}
.endc
.end
"""


def main():
    env = os.environ
    try:
        out = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError, ValueError) as exc:
        print(f"float: cannot start: {exc}", file=sys.stderr)
        return 1
    cells = subckt_nets(netlist)
    missing = [c for c in ANALOG if c not in cells]
    if missing:
        print(f"float: cells missing from the netlist: {missing}", file=sys.stderr)
        return 1
    kit = kit_include(netlist)  # the controller's cells
    nodes = analog_nodes(cells, (ROOT / "src/sika_rail.spice").read_text(),
                         (ROOT / "benches/fixture.sp").read_text())
    plots = []
    for high in (False, True):
        tag = "high" if high else "low"
        sp, raw = out / f"float_{tag}.sp", out / f"float_{tag}.raw"
        sp.write_text(deck(env, vdd, nodes, high, raw, kit))
        try:
            run_batch(sp, out, out / f"float_{tag}.log")
        except BenchError as exc:
            print(f"float: {exc}", file=sys.stderr)
            return 1
        plots.append(read_raw(raw))
    dev, where = final_difference(plots[0], plots[1], [f"v({n})" for n in nodes])
    print(f"nodes compared: {len(nodes)}; largest difference at {where}")
    print(f"max_dev_mv = {dev * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
