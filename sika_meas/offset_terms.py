"""Offset terms by matched device: units found by model and nets, the kit's sigmas, two netlists compared."""

import math
import re
from dataclasses import dataclass

from .common import MeasureError, finite_number


class TermsError(MeasureError):
    """A netlist, a device description or a terms file cannot be used."""


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Mos:
    """A MOSFET: the model, its gate net and its drain and source nets (either way round)."""
    label: str
    cell: str
    model: str
    gate: str
    channel: tuple


@dataclass(frozen=True)
class Resistor:
    """A resistor between two nets, drawn whole or as segments in series. The model names the
    kit's family (sky130_fd_pr__res_high_po), which takes in its fixed widths (_2p85)."""
    label: str
    cell: str
    model: str
    ends: tuple


# ---- netlist -------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise TermsError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_cells(text):
    """The subcircuit instances (X lines) of each .subckt: {cell: [Element]}, names in lower case."""
    cells, name = {}, None
    for line in _logical_lines(text):
        line = re.sub(r"'[^']*'", "''", line)  # quoted expressions hold spaces
        tok = re.sub(r"\s*=\s*", "=", line).split()
        key = tok[0].lower()
        if key == ".subckt":
            if len(tok) < 2:
                raise TermsError(f"a .subckt line without a name: {line!r}")
            if name is not None:
                raise TermsError(f".subckt {tok[1]} inside .subckt {name}")
            name = tok[1].lower()
            if name in cells:
                raise TermsError(f"subcircuit {name} defined twice")
            cells[name] = []
        elif key.startswith(".ends"):
            if name is None:
                raise TermsError(f".ends without .subckt: {line!r}")
            name = None
        elif name is not None and key.startswith("x"):
            positional = [t.lower() for t in tok if "=" not in t]
            if len(positional) < 3:
                raise TermsError(f"instance without nets or model in {name}: {line!r}")
            params = {}
            for t in tok:
                if "=" in t:
                    k, _, v = t.partition("=")
                    params[k.lower()] = v
            cells[name].append(Element(positional[0], tuple(positional[1:-1]), positional[-1], params))
    if name is not None:
        raise TermsError(f"subcircuit {name} has no .ends")
    return cells


def instance_of(top_text, cell, top="sika_rail"):
    """The name of the one instance of cell in the top subcircuit."""
    cells = read_cells(top_text)
    if top not in cells:
        raise TermsError(f"no subcircuit {top} in the top netlist")
    found = [e.name for e in cells[top] if e.model == cell.lower()]
    if len(found) != 1:
        raise TermsError(f"{top} holds {len(found)} instances of {cell}, not one")
    return found[0]


def _number(params, key, what):
    if key not in params:
        raise TermsError(f"{what}: no {key}")
    try:
        return finite_number(params[key], f"{what}: {key}", TermsError)
    except TermsError:
        raise TermsError(f"{what}: {key}={params[key]!r} is not a plain number") from None


def _single(e, what):
    for k in ("m", "mult"):
        if k in e.params and _number(e.params, k, what) != 1:
            raise TermsError(f"{what}: {k}={e.params[k]} (copies share one draw; give each its own instance)")


def find_mos(elements, device):
    """The units of a MOSFET in a cell's elements. Each needs plain w and l, and all the same l."""
    what = f"{device.label} ({device.cell})"
    gate = device.gate.lower()
    channel = sorted(n.lower() for n in device.channel)
    units = [e for e in elements
             if e.model == device.model.lower() and len(e.nets) == 4 and e.nets[1] == gate
             and sorted((e.nets[0], e.nets[2])) == channel]
    if not units:
        raise TermsError(f"{what}: no {device.model} with gate {device.gate} between "
                         f"{device.channel[0]} and {device.channel[1]}")
    lengths = set()
    for e in units:
        _single(e, f"{what} {e.name}")
        _number(e.params, "w", f"{what} {e.name}")
        lengths.add(_number(e.params, "l", f"{what} {e.name}"))
    if len(lengths) != 1:
        raise TermsError(f"{what}: units of different lengths {sorted(lengths)}")
    return units


def mos_area(units):
    """W L of a device's units together, um2."""
    return sum(float(e.params["w"]) * float(e.params["l"]) for e in units)


def resistor_width(e, what):
    """A kit poly resistor's width: its w, or the width in its model's name (_2p85: 2.85 um)."""
    if "w" in e.params:
        return _number(e.params, "w", what)
    m = re.search(r"_(\d+)p(\d+)$", e.model)
    if not m:
        raise TermsError(f"{what}: {e.name} has no w and its model {e.model} names no width")
    return float(f"{m.group(1)}.{m.group(2)}")


def find_resistor(elements, ports, device):
    """The segments of a resistor: instances of its model from one end net to the other, in
    series through nets that are not ports and that no other element touches (the body
    terminal aside). Dummies, whose ends are tied together, are not on such a path."""
    what = f"{device.label} ({device.cell})"
    model = device.model.lower()
    a, b = (n.lower() for n in device.ends)
    ports = {p.lower() for p in ports}
    resistors = [e for e in elements if len(e.nets) == 3
                 and (e.model == model or re.fullmatch(re.escape(model) + r"_\d+p\d+", e.model))]
    touches = {}
    for e in elements:
        ends = e.nets[:2] if e in resistors else e.nets
        for n in set(ends):
            touches.setdefault(n, []).append(e)
    found = []
    for first in resistors:
        if a not in first.nets[:2] or first.nets[0] == first.nets[1]:
            continue
        chain, net, seg = [first], a, first
        while True:
            net = seg.nets[1] if seg.nets[0] == net else seg.nets[0]
            if net == b:
                found.extend(chain)
                break
            others = [e for e in touches.get(net, []) if e is not seg]
            if net in ports or len(others) != 1 or others[0] not in resistors or others[0] in chain:
                break
            seg = others[0]
            chain.append(seg)
    if not found:
        raise TermsError(f"{what}: no {device.model} from {device.ends[0]} to {device.ends[1]}")
    widths = set()
    for e in found:
        _single(e, f"{what} {e.name}")
        _number(e.params, "l", f"{what} {e.name}")
        widths.add(resistor_width(e, what))
    if len(widths) != 1:
        raise TermsError(f"{what}: segments of different widths {sorted(widths)}")
    return found


def subckt_ports(text, cell):
    """The ports of a .subckt in a SPICE text, in lower case."""
    for line in _logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            return [t.lower() for t in tok[2:] if "=" not in t]
    raise TermsError(f"no .subckt {cell}")


# ---- sigmas and terms (the kit's mismatch: coefficient / sqrt(area)) ------------------------

def mos_sigma(coefficient, units):
    """VT sigma of a device whose units move together: the kit's coefficient over sqrt(W L)."""
    return coefficient / math.sqrt(mos_area(units))


def body_sigma(coefficient, segments, what="resistor"):
    """Relative sigma of a resistor's bodies in series: coefficient over sqrt(W times all L)."""
    width = resistor_width(segments[0], what)
    return coefficient / math.sqrt(width * sum(float(e.params["l"]) for e in segments))


def head_sigma(coefficient, segments, what="resistor"):
    """Relative sigma of a resistor's contact heads together, one a segment, each
    coefficient / sqrt(W): the sum of n heads has coefficient / sqrt(n W)."""
    width = resistor_width(segments[0], what)
    return coefficient / math.sqrt(width * len(segments))


def term(parts):
    """A group's term: the root sum of squares of sensitivity times sigma over its parts."""
    parts = list(parts)
    if not parts:
        raise TermsError("a term of no parts")
    total = 0.0
    for s, sigma in parts:
        s = finite_number(s, "sensitivity", TermsError)
        sigma = finite_number(sigma, "sigma", TermsError)
        if sigma <= 0:
            raise TermsError(f"sigma {sigma} is not positive")
        total += (s * sigma) ** 2
    return math.sqrt(total)


# ---- two netlists' terms compared --------------------------------------------------------------

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_terms(path):
    """A terms file: one 'name = number' a line, each name once, every number finite."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise TermsError(f"cannot read {path}: {exc}") from None
    figures = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = _LINE.match(line)
        if not m:
            raise TermsError(f"{path}:{n}: not 'name = number': {line!r}")
        name = m.group(1)
        if name in figures:
            raise TermsError(f"{path}:{n}: {name} given twice")
        figures[name] = finite_number(m.group(2), f"{path}:{n}: {name}", TermsError)
    if not figures:
        raise TermsError(f"{path}: no figures")
    return figures


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    schematic: float
    extracted: float
    ratio: float
    judged: bool
    passed: bool


def compare(runs, compared, shown, tolerance):
    """Rows of both netlists' figures at each corner, and the failures.

    runs: {corner: (schematic figures, extracted figures)}; compared: the figures whose ratio
    extracted / schematic must lie within 1 +- tolerance; shown: figures printed beside them,
    not judged. A missing figure, or a compared one that is zero on the schematic, fails."""
    if not runs:
        raise TermsError("no corners to compare")
    rows, failures = [], []
    for figure in list(compared) + [f for f in shown if f not in compared]:
        for corner, (sch, ext) in runs.items():
            judged = figure in compared
            missing = [kind for kind, fig in (("schematic", sch), ("extracted", ext)) if figure not in fig]
            if missing:
                failures.append(f"{corner}: {figure} missing on the {' and '.join(missing)} netlist")
                continue
            s, e = sch[figure], ext[figure]
            ratio = e / s if s != 0 else math.nan
            ok = not judged or (math.isfinite(ratio) and abs(ratio - 1) <= tolerance)
            if judged and not math.isfinite(ratio):
                failures.append(f"{corner}: {figure} is zero on the schematic; no ratio")
            elif not ok:
                failures.append(f"{corner}: {figure} extracted / schematic = {ratio:.4f}, "
                                f"outside 1 +- {tolerance:g}")
            rows.append(Row(corner, figure, s, e, ratio, judged, ok))
    return rows, failures
