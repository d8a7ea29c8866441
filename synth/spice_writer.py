#!/usr/bin/env python3
"""Write a gate netlist (Yosys JSON, cells of sky130_fd_sc_hd) as a SPICE subcircuit.

    python3 synth/spice_writer.py NETLIST.json KIT.spice TOP OUT.spice

The subcircuit's ports are VDD VSS and then the module's ports in declaration
order, buses MSB first as NAMEi (pin[4] -> pin4). Each cell becomes one X
instance of sky130_fd_sc_hd__NAME with its pins in the order of that cell's
.subckt line in KIT.spice; VPWR and VPB go to VDD, VGND and VNB to VSS. The
kit's cell netlists are not copied (the simulator's caller supplies them).
Tap, decap and fill cells are left out. Anything the writer can't map (a
constant bit, a port tied straight to another port, a cell or pin missing from
the kit, an undriven output) stops it with an error and no output file.
Standard library only.
"""

import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SKIPPED = re.compile(r"__(tapvpwrvgnd|tap|decap|fill|lpflow_decapkapwr)")


class WriterError(Exception):
    """The netlist can't be written as asked."""


def kit_pin_orders(text):
    """Map each .subckt name in a kit SPICE file to its list of pins, in order."""
    orders = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            if len(words) < 2:
                raise WriterError("a .subckt line without a name in the kit netlist")
            orders[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    return orders


def port_bit_names(name, port):
    """Names of a port's bits, index order of the JSON bits (LSB first)."""
    bits = port["bits"]
    if len(bits) == 1:
        return [name]
    if port.get("upto", 0):
        raise WriterError(f"port {name} is declared [lsb:msb]; write it [msb:lsb]")
    offset = port.get("offset", 0)
    return [f"{name}{offset + k}" for k in range(len(bits))]


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def write_subckt(netlist, kit_text, top, generator, source):
    """Return the SPICE text of module TOP of a Yosys JSON netlist (a dict)."""
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise WriterError(f"module {top} not in the netlist")
    module = modules[top]
    orders = kit_pin_orders(kit_text)
    if not orders:
        raise WriterError("no .subckt line in the kit netlist")

    # Port bits -> names. Ports keep declaration order; buses go MSB first.
    names = {}
    port_line = ["VDD", "VSS"]
    inputs = set()
    for pname, port in module.get("ports", {}).items():
        if pname in ("VDD", "VSS"):
            raise WriterError(f"port {pname} clashes with the supply names")
        bit_names = port_bit_names(pname, port)
        for bit, bname in zip(port["bits"], bit_names):
            if not isinstance(bit, int):
                raise WriterError(f"port bit {bname} is tied to constant {bit}")
            if bit in names:
                raise WriterError(f"ports {names[bit]} and {bname} are one net")
            names[bit] = bname
            if port["direction"] == "input":
                inputs.add(bit)
        port_line += reversed(bit_names)  # MSB first

    # Other nets: the public name where there is one, else n<bit>.
    taken = {n.lower() for n in port_line}
    for nname, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name", 1):
            continue
        bits = net["bits"]
        for k, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            cand = sanitize(nname if len(bits) == 1 else f"{nname}_{net.get('offset', 0) + k}")
            if cand.lower() in taken:
                cand = f"{cand}_n{bit}"
            names[bit] = cand
            taken.add(cand.lower())

    def net_of(bit, where):
        if not isinstance(bit, int):
            raise WriterError(f"{where} is tied to constant {bit!r}: map constants to tie cells")
        if bit not in names:
            cand = f"n{bit}"
            while cand.lower() in taken:
                cand += "_"
            names[bit] = cand
            taken.add(cand.lower())
        return names[bit]

    lines = []
    driven = set(inputs)
    counts = {}
    for k, (cname, cell) in enumerate(module.get("cells", {}).items()):
        ctype = cell["type"]
        if SKIPPED.search(ctype):
            continue
        if ctype not in orders:
            raise WriterError(f"cell {cname}: type {ctype} not in the kit netlist")
        conns = cell.get("connections", {})
        nodes = []
        for pin in orders[ctype]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            if pin not in conns or len(conns[pin]) != 1:
                raise WriterError(f"cell {cname} ({ctype}): pin {pin} unconnected or not one bit")
            nodes.append(net_of(conns[pin][0], f"{ctype} pin {pin}"))
        extra = set(conns) - set(orders[ctype])
        if extra:
            raise WriterError(f"cell {cname} ({ctype}): pins {sorted(extra)} not in the kit's subckt")
        for pin, bits in conns.items():
            if cell.get("port_directions", {}).get(pin) == "output":
                driven.update(b for b in bits if isinstance(b, int))
        lines.append(f"X{len(lines) + 1} {' '.join(nodes)} {ctype}")
        short = ctype.replace("sky130_fd_sc_hd__", "")
        counts[short] = counts.get(short, 0) + 1

    for pname, port in module.get("ports", {}).items():
        if port["direction"] == "output":
            for bit, bname in zip(port["bits"], port_bit_names(pname, port)):
                if bit not in driven:
                    raise WriterError(f"output {bname} is driven by no cell")
    if not lines:
        raise WriterError(f"module {top} has no cells")

    tally = ", ".join(f"{n} {c}" for c, n in sorted(counts.items()))
    head = [
        f"* {top}: gate netlist on sky130_fd_sc_hd, generated by {generator}",
        f"* from the Yosys netlist {source}; do not edit.",
        f"* {len(lines)} cells: {tally}",
        "* The kit's cell netlists are not included: the caller supplies them.",
        f".subckt {top} {' '.join(port_line)}",
    ]
    return "\n".join(head + lines + [f".ends {top}", ""])


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    json_path, kit_path, top, out_path = argv[1:]
    try:
        with open(json_path) as f:
            netlist = json.load(f)
        with open(kit_path) as f:
            kit_text = f.read()
        text = write_subckt(netlist, kit_text, top, "synth/spice_writer.py", json_path)
    except (OSError, ValueError, KeyError, TypeError, WriterError) as err:
        print(f"spice_writer: {err}", file=sys.stderr)
        return 1
    with open(out_path, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
