"""Plumbing shared by the command benches that run ngspice themselves (float, trim, tester).

kit_include(netlist_text): the line that includes the kit's own sky130_fd_sc_hd transistor
    netlists, or "" where the netlist already holds them. signoff adds the controller's cells
    to a deck's netlist but not to a command bench's $SIGNOFF_NETLIST.
ngspice_failed(text): True where ngspice's output shows an error, an aborted simulation or a
    time step too small.
run_batch(deck, workdir, log): runs `ngspice -b deck` in workdir, writes its output to log and
    returns it; raises BenchError on a non-zero exit or a failure in the output.
"""

import os
import re
import subprocess
from pathlib import Path

from .common import MeasureError

KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

_FAILED = re.compile(r"^\s*error|^\s*fatal|simulation\(s\) aborted|timestep too small", re.M | re.I)


class BenchError(MeasureError):
    """A bench's simulation failed."""


def kit_include(netlist_text):
    if ".subckt sky130_fd_sc_hd__" in netlist_text.lower():
        return ""
    return f".include {KIT_CELLS}\n"


def ngspice_failed(text):
    return bool(_FAILED.search(text))


def run_batch(deck, workdir, log):
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    text = r.stdout + r.stderr
    Path(log).write_text(text)
    if r.returncode != 0 or ngspice_failed(text):
        raise BenchError(f"ngspice failed on {deck} (see {Path(log).name})")
    return text
