#!/usr/bin/env python3
"""offset_terms: the offset sigma by matched group on either netlist, and the two compared (command bench)."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.bench import kit_include  # noqa: E402
from sika_meas.common import MeasureError  # noqa: E402
from sika_meas.ngpipe import NgPipe  # noqa: E402
from sika_meas.offset_terms import (Mos, Resistor, TermsError, body_sigma, compare,  # noqa: E402
                                    find_mos, find_resistor, head_sigma, instance_of,
                                    mos_sigma, read_cells, read_terms, subckt_ports, term)
from sika_meas.raw import read_raw  # noqa: E402

N18 = "sky130_fd_pr__nfet_01v8"
N18_LVT = "sky130_fd_pr__nfet_01v8_lvt"
P18 = "sky130_fd_pr__pfet_01v8"
P18_LVT = "sky130_fd_pr__pfet_01v8_lvt"
POLY = "sky130_fd_pr__res_high_po"
HEAD_COEFFICIENT = "sw_mm_sky130_fd_pr__res_generic_po_head"  # the kit's res_high_po heads

# Each device is found in the netlist by model and nets, so that its units in a drawn block
# (MN1 is sixteen instances there) move together and the term is the whole device's.
# group: (name in the table, devices)
GROUPS = {
    "npair": ("n-pair", [Mos("MN1", "input_stage", N18_LVT, "INP", ("XP1", "CSN")),
                         Mos("MN2", "input_stage", N18_LVT, "INN", ("XP2", "CSN"))]),
    "ppair": ("p-pair", [Mos("MP1", "input_stage", P18, "INP", ("XN1", "CSP")),
                         Mos("MP2", "input_stage", P18, "INN", ("XN2", "CSP"))]),
    "loads": ("top loads", [Resistor("RL1", "input_stage", POLY, ("XP1", "VDD")),
                            Resistor("RL2", "input_stage", POLY, ("XP2", "VDD"))]),
    "cascode": ("PMOS cascodes", [Mos("MC1", "summing_stage", P18_LVT, "PCAS", ("GP", "XP1")),
                                  Mos("MC2", "summing_stage", P18_LVT, "PCAS", ("A", "XP2"))]),
    "mirror": ("summing mirror", [Mos("MM1", "summing_stage", N18, "B", ("XN1", "VSS")),
                                  Mos("MM2", "summing_stage", N18, "B", ("XN2", "VSS"))]),
    "mcas": ("mirror cascodes", [Mos("MMC1", "summing_stage", N18, "NCAS", ("GN", "XN1")),
                                 Mos("MMC2", "summing_stage", N18, "NCAS", ("B", "XN2"))]),
    "floatp": ("floating sources P", [Mos("MFP2", "summing_stage", P18_LVT, "VFP", ("B", "A")),
                                      Mos("MFP", "output_stage", P18_LVT, "VFP", ("GN", "GP"))]),
    "floatn": ("floating sources N", [Mos("MFN2", "summing_stage", N18_LVT, "VFN", ("A", "B")),
                                      Mos("MFN", "output_stage", N18_LVT, "VFN", ("GP", "GN"))]),
    "dac": ("trim DAC", [Mos("reference", "trim_dac", N18, "IDAC", ("IDAC", "VSS")),
                         Mos("bit 0", "trim_dac", N18, "IDAC", ("D0", "VSS")),
                         Mos("bit 1", "trim_dac", N18, "IDAC", ("D1", "VSS")),
                         Mos("bit 2", "trim_dac", N18, "IDAC", ("D2", "VSS")),
                         Mos("bit 3", "trim_dac", N18, "IDAC", ("D3", "VSS"))]),
}

# input: (IN+ as a deck expression, {condition: code}); one seeding transient an input
INPUTS = {"mid": ("vdd/2", {"mid": 0, "p15": 15, "m15": -15}),
          "low": ("0.2", {"low": 0})}
CONDITIONS = {"mid": "VDD/2, code 0", "low": "0.2 V, code 0",
              "p15": "VDD/2, code +15", "m15": "VDD/2, code -15"}
PLAN = {
    "mid": ["npair", "ppair", "loads", "cascode", "mirror", "mcas", "floatp", "floatn", "dac"],
    "low": ["npair", "ppair", "loads", "cascode", "mirror", "mcas", "floatp", "floatn"],
    "p15": ["dac"],
    "m15": ["dac"],
}
# Read where they are off, to show it, and not compared there.
OFF = {("ppair", "mid"): "no tail at VDD/2",
       ("npair", "low"): "no tail at IN+ 0.2 V",
       ("dac", "mid"): "at code 0 every unit is switched to VDD"}
TOLERANCE = 0.10
OP_DIFF_MAX_MV = 1.0   # the seeded operating point against its transient (DR-4)
REPEAT_MAX_UV = 0.05   # Vos at the end of an input's runs against its start
DVT = 1e-3
DR = 1e-3
VOS = "v(oa) - v(inp_s)"
# Newton's default reltol of 1e-3 let two solutions of one point (code +15) lie 115 uV apart on
# the p-pair's idle tail node and 1.5 uV apart in Vos, as much as a small term's whole move.
RELTOL = "1e-6"
PREFIX = "xb.xdut"


def figure_name(group, cond):
    return f"term_{group}_{cond}_uv"


def compared_figures():
    return [figure_name(g, c) for c, groups in PLAN.items() for g in groups if (g, c) not in OFF]


def shown_figures():
    return ([figure_name(g, c) for (g, c) in OFF] + [f"units_{g}" for g in GROUPS]
            + [f"sigma_est_{c}_uv" for c in ("mid", "low")] + [f"vos_sys_{c}_uv" for c in CONDITIONS])


# ---- the devices in the netlist -------------------------------------------------------------

class Part:
    """One device: its units and their ngspice paths, what is moved and by how much, and the
    kit's coefficient and sigma function for it."""

    def __init__(self, label, units, paths, param, delta, relative, coefficient, sigma_of):
        self.label, self.units, self.paths, self.param = label, units, paths, param
        self.delta, self.relative = delta, relative
        self.coefficient, self.sigma_of = coefficient, sigma_of


def resolve(netlist_text, top_text):
    """{group: [Part]} for the netlist; every device must have units there. A resistor is two
    parts, its bodies and its contact heads, since the kit draws each with its own mismatch."""
    cells = read_cells(netlist_text)
    parts = {}
    for group, (_, devices) in GROUPS.items():
        parts[group] = []
        for d in devices:
            if d.cell not in cells:
                raise TermsError(f"{d.label}: no cell {d.cell} in the netlist")
            prefix = f"{PREFIX}.{instance_of(top_text, d.cell)}"
            if isinstance(d, Mos):
                units = find_mos(cells[d.cell], d)
                paths = [f"@m.{prefix}.{u.name}.m{u.model}" for u in units]
                coef = f"sw_mm_vth0_{d.model}"
                parts[group].append(Part(d.label, units, paths, "delvto", DVT, False, coef, mos_sigma))
            else:
                units = find_resistor(cells[d.cell], subckt_ports(netlist_text, d.cell), d)
                inner = ["" if u.model == POLY else ".x0" for u in units]
                body = [f"@r.{prefix}.{u.name}{x}.rbody" for u, x in zip(units, inner)]
                head = [f"@r.{prefix}.{u.name}{x}.rhead" for u, x in zip(units, inner)]
                parts[group].append(Part(f"{d.label} bodies", units, body, "resistance", DR, True,
                                         f"sw_mm_{POLY}", body_sigma))
                parts[group].append(Part(f"{d.label} heads", units, head, "resistance", DR, True,
                                         HEAD_COEFFICIENT, head_sigma))
    return parts


def coefficients(parts):
    return sorted({p.coefficient for ps in parts.values() for p in ps})


def deck(env, kit, vin, coefs):
    """trim_step's fixture, code decoder and seeding transient with IN+ at vin, no sweep; the
    kit's mismatch coefficients as sources mm0, mm1... and its mismatch factor as mmf."""
    text = (ROOT / "benches/trim_step.sp").read_text()
    body, ctl = text.split(".control\n")
    body = body.replace("$ROOT", str(ROOT))
    body, n = re.subn(r"^(vin\s+INP_S\s+0\s+)\{vdd/2\}[ \t]*$", rf"\g<1>{{{vin}}}", body, flags=re.M)
    if n != 1:
        raise TermsError("benches/trim_step.sp: no single 'vin INP_S 0 {vdd/2}' line to set IN+")
    seed_ctl = ctl.split("dc vcode")[0]
    lines = [l for l in body.splitlines() if not l.lower().startswith(".param vdd")]
    sources = [f"vmm{k} MM{k} 0 {{{c}}}" for k, c in enumerate(coefs)] + ["vmmf MMF 0 {mismatch_factor}"]
    title = f"offset_terms: IN+ at {vin}, seeding transient and operating point"
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", kit]
                     + lines[1:] + sources) + "\n.control\nset num_threads=1\n" + seed_ctl + ".endc\n.end\n"


def nodeset_deck(seed_deck, nodes, vdd, code):
    """The seeding deck with its nodes set to a seeded operating point in place of the seeding
    transient, EN high and the code on the pins."""
    body = seed_deck.split(".control\n")[0]
    lines = body.splitlines()
    seeds = [l for l in lines if l.strip().lower().startswith(".include") and l.strip().endswith("opseed.sp")]
    if len(seeds) != 1:
        raise TermsError("the seeding deck has no single include of opseed.sp")
    lines = [l.replace("seeding transient and", "nodes set,") if k == 0 else l
             for k, l in enumerate(lines) if l is not seeds[0]]
    lines += [f".nodeset v({n})={v!r}" for n, v in nodes.items()]
    lines.append(f".option reltol={RELTOL}")
    return "\n".join(lines) + (f"\n.control\nset num_threads=1\nalter ven dc = {vdd!r}\n"
                               f"alter vcode dc = {code}\nop\n.endc\n.end\n")


def seeded_nodes(raw, instances):
    """The nodes that start Newton: those of opseed.sp and every node inside the blocks that
    hold the groups (instances, as xb.xdut.xin). From opseed's nodes alone, every operating
    point at IN+ 0.2 V fell back to gmin stepping (about 10 s each, 0.8 s with the input and
    summing stages' inner nodes); every node of the buffer makes each one about 2 s."""
    text = (ROOT / "benches/opseed.sp").read_text()
    names = {n.lower() for n in re.findall(r"v\(([^)]+)\)\s*=", "\n".join(
        l for l in text.splitlines() if l.lower().startswith(".nodeset")))}
    if not names:
        raise TermsError("benches/opseed.sp sets no nodes")
    plot = read_raw(raw)
    volts = {k[2:-1]: float(v[0]) for k, v in plot.items() if k.startswith("v(") and "#" not in k}
    missing = sorted(names - set(volts))
    if missing:
        raise TermsError(f"{raw}: no voltage of {', '.join(missing)}")
    inner = {n for n in volts if any(n.startswith(i + ".") for i in instances)}
    return {n: volts[n] for n in sorted(names | inner)}


def vos(ng):
    ng.run("op")
    return ng.value(VOS)


def sensitivity(ng, part, base):
    """dVos per unit of the move (V per V of VT, or V per relative change of resistance)."""
    old = [ng.value(f"{p}[{part.param}]") for p in part.paths]
    for p, v in zip(part.paths, old):
        new = v * (1 + part.delta) if part.relative else v + part.delta
        ng.run(f"alter {p}[{part.param}] = {new!r}")
    moved = vos(ng)
    for p, v in zip(part.paths, old):
        ng.run(f"alter {p}[{part.param}] = {v!r}")
    return (moved - base) / part.delta


def seed(out, name, text, codes, instances, log):
    """An input's seeded operating point and, solved from it, one at each code: op_diff_mv, and
    {condition: (Vos, nodes)}."""
    sp = out / f"offset_terms_{name}_seed.sp"
    sp.write_text(text)
    states = {}
    with NgPipe(out, log=log) as ng:
        first = ng.run(f"source {sp}")
        op_diff = ng.figure(first, "op_diff_mv")
        if op_diff > OP_DIFF_MAX_MV:
            raise TermsError(f"{sp.name}: seeded operating point {op_diff:.3g} mV from its transient")
        ng.run(f"option reltol={RELTOL}")
        for cond, code in codes.items():
            raw = out / f"offset_terms_{cond}_seed.raw"
            ng.run(f"alter vcode dc = {code}")
            base = vos(ng)
            ng.run(f"write {raw}")
            states[cond] = (base, seeded_nodes(raw, instances))
    return op_diff, states


def read_terms_at(out, cond, text, seeded, parts, coef_values, figures, log):
    """Every group of PLAN at one input and code, from its seeded state."""
    sp = out / f"offset_terms_{cond}.sp"
    sp.write_text(text)
    with NgPipe(out, log=log) as ng:
        ng.run(f"source {sp}")
        base = ng.value(VOS)
        if abs(base - seeded) * 1e6 > REPEAT_MAX_UV:
            raise TermsError(f"{cond}: Vos {base * 1e6:.4f} uV from the nodes set, {seeded * 1e6:.4f} uV seeded")
        for k, c in enumerate(coef_values):
            coef_values[c] = ng.value(f"v(mm{k})")
        factor = ng.value("v(mmf)")
        figures[f"vos_sys_{cond}_uv"] = base * 1e6
        for group in PLAN[cond]:
            terms = []
            for part in parts[group]:
                s = sensitivity(ng, part, base)
                sigma = part.sigma_of(factor * coef_values[part.coefficient], part.units)
                terms.append((s, sigma))
                log.write(f"{cond} {group} {part.label}: {len(part.paths)} units, dVos/d = {s:.6g}, "
                          f"sigma = {sigma:.6g}, part = {abs(s) * sigma * 1e6:.4g} uV\n")
            figures[figure_name(group, cond)] = term(terms) * 1e6
        again = vos(ng)
        if abs(again - base) * 1e6 > REPEAT_MAX_UV:
            raise TermsError(f"{cond}: Vos {again * 1e6:.4f} uV after the moves, {base * 1e6:.4f} uV before")


def bench():
    env = os.environ
    try:
        out = Path(env["SIGNOFF_DIR"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        vdd = float(env["SIGNOFF_VDD"])
        env["SIGNOFF_HEADER"]
    except (KeyError, OSError, ValueError) as exc:
        print(f"offset_terms: cannot start: {exc}", file=sys.stderr)
        return 1
    top = (ROOT / "src/sika_rail.spice").read_text()
    try:
        parts = resolve(netlist, top)
        instances = sorted({f"{PREFIX}.{instance_of(top, d.cell)}" for _, ds in GROUPS.values() for d in ds})
    except TermsError as exc:
        print(f"offset_terms: {exc}", file=sys.stderr)
        return 1
    coef_values = dict.fromkeys(coefficients(parts))
    kit = kit_include(netlist)
    figures = {}
    try:
        with open(out / "offset_terms.log", "w") as log:
            for group, ps in parts.items():
                log.write(f"{group}: " + "; ".join(f"{p.label} {' '.join(u.name for u in p.units)}"
                                                   for p in ps) + "\n")
            for name, (vin, codes) in INPUTS.items():
                text = deck(env, kit, vin, list(coef_values))
                op_diff, states = seed(out, name, text, codes, instances, log)
                figures[f"op_diff_mv_{name}"] = op_diff
                for cond, (seeded, nodes) in states.items():
                    read_terms_at(out, cond, nodeset_deck(text, nodes, vdd, codes[cond]), seeded, parts,
                                  coef_values, figures, log)
    except MeasureError as exc:
        print(f"offset_terms: {exc}", file=sys.stderr)
        return 1
    for group, ps in parts.items():
        figures[f"units_{group}"] = len({u.name for p in ps for u in p.units})
    for cond in ("mid", "low"):
        names = [figure_name(g, cond) for g in PLAN[cond] if (g, cond) not in OFF]
        figures[f"sigma_est_{cond}_uv"] = sum(figures[n] ** 2 for n in names) ** 0.5
    text = "".join(f"{k} = {v:.6g}\n" for k, v in figures.items())
    (out / "offset_terms.txt").write_text(text)
    print(text, end="")
    return 0


# ---- compare ----------------------------------------------------------------------------------

def label(figure):
    m = re.fullmatch(r"term_(\w+?)_(mid|low|p15|m15)_uv", figure)
    if m:
        return f"{GROUPS[m.group(1)][0]}", CONDITIONS[m.group(2)]
    m = re.fullmatch(r"sigma_est_(\w+)_uv", figure)
    if m:
        return "estimated sigma", CONDITIONS[m.group(1)]
    m = re.fullmatch(r"vos_sys_(\w+)_uv", figure)
    if m:
        return "Vos without mismatch", CONDITIONS[m.group(1)]
    m = re.fullmatch(r"units_(\w+)", figure)
    return f"{GROUPS[m.group(1)][0]} (unit instances)", ""


def compare_main(args):
    runs = {}
    try:
        for corner in args.corners:
            runs[corner] = tuple(read_terms(Path(d) / "spec/offset_terms" / corner / "offset_terms.txt")
                                 for d in (args.schematic, args.extracted))
        rows, failures = compare(runs, compared_figures(), shown_figures(), TOLERANCE)
    except TermsError as exc:
        print(f"offset_terms compare: {exc}", file=sys.stderr)
        return 1
    print("| corner | group | IN+, code | schematic | extracted | ratio | judged |")
    print("|---|---|---|---|---|---|---|")
    for r in rows:
        group, cond = label(r.figure)
        unit = "" if r.figure.startswith("units_") else " uV"
        if r.judged:
            verdict = "yes, within 10 %" if r.passed else "yes, OUTSIDE 10 %"
        elif (key := re.fullmatch(r"term_(\w+?)_(mid|low)_uv", r.figure)) and (key[1], key[2]) in OFF:
            verdict = f"no: {OFF[(key[1], key[2])]}"
        else:
            verdict = "no"
        ratio = f"{r.ratio:.3f}" if r.ratio == r.ratio else "-"
        print(f"| {r.corner} | {group} | {cond} | {r.schematic:.4g}{unit} | {r.extracted:.4g}{unit} "
              f"| {ratio} | {verdict} |")
    for f in failures:
        print(f"offset_terms compare: {f}", file=sys.stderr)
    judged = sum(r.judged for r in rows)
    print(f"\n{judged - sum(1 for r in rows if r.judged and not r.passed)} of {judged} compared terms "
          f"within {TOLERANCE:.0%}; {len(failures)} failures")
    return 1 if failures else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return bench()
    ap = argparse.ArgumentParser(prog="benches/offset_terms.py")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("compare", help="both netlists' terms at each corner, within 10 %")
    p.add_argument("--schematic", required=True, help="signoff sim --out folder of the schematic run")
    p.add_argument("--extracted", required=True, help="signoff sim --out folder of the extracted run")
    p.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    return compare_main(ap.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
