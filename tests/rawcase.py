"""ngspice ascii raw files written for the tests."""

from pathlib import Path


def write_ascii_raw(path, cols):
    """An ngspice ascii raw file of a transient with the given columns (name -> array)."""
    n = len(cols["time"])
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(cols)}", f"No. Points: {n}", "Variables:"]
    for i, name in enumerate(cols):
        lines.append(f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    lines.append("Values:")
    for k in range(n):
        vals = [cols[name][k] for name in cols]
        lines.append(f" {k}\t{vals[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in vals[1:]]
    Path(path).write_text("\n".join(lines) + "\n")
