"""Plumbing shared by the command benches that run ngspice themselves (float, trim, tester, model).

kit_include(netlist_text): the line that includes the kit's own sky130_fd_sc_hd transistor
    netlists, or "" where the netlist already holds them. signoff adds the controller's cells
    to a deck's netlist but not to a command bench's $SIGNOFF_NETLIST.
ngspice_failed(text): True where ngspice's output shows an error, an aborted simulation or a
    time step too small.
run_batch(deck, workdir, log): runs `ngspice -b deck` in workdir, writes its output to log and
    returns it; raises BenchError on a non-zero exit, a failure in the output, or a session
    without the kit's settings.

The kit's settings. The sky130 models need `set ngbehavior=hsa` before the netlist is read;
without it ngspice takes W of an nf > 1 device as the finger width, a different circuit.
ngspice reads them from a .spiceinit in $SPICE_USERINIT_DIR, the working folder or $HOME.
signoff points SPICE_USERINIT_DIR at its run's own .spiceinit, so a command bench's ngspice
gets them there. run_batch puts PROBE first in the deck's .control section (the deck file is
rewritten, so the one left in the run folder is the one that ran) and check_settings() fails
the run unless the session answers hsa. Outside signoff, write_kit_spiceinit(folder) writes
the kit's own ngspice init file plus one thread as folder/.spiceinit, for SPICE_USERINIT_DIR.
"""

import os
import re
import subprocess
from pathlib import Path

from .common import MeasureError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_SPINIT = PDK / "libs.tech/ngspice/spinit"

BEHAVIOR = "hsa"
PROBE = "echo ngbehavior = $ngbehavior"

_FAILED = re.compile(r"^\s*error|^\s*fatal|simulation\(s\) aborted|timestep too small", re.M | re.I)
_CONTROL = re.compile(r"^[ \t]*\.control[ \t]*$", re.M | re.I)
_ANSWER = re.compile(r"^ngbehavior =[ \t]*(\S*)[ \t]*$", re.M)


class BenchError(MeasureError):
    """A bench's simulation failed."""


def kit_include(netlist_text):
    if ".subckt sky130_fd_sc_hd__" in netlist_text.lower():
        return ""
    return f".include {KIT_CELLS}\n"


def ngspice_failed(text):
    return bool(_FAILED.search(text))


def check_settings(text, error=BenchError):
    """Raise error unless ngspice's answer to PROBE in text is exactly hsa, once."""
    answers = _ANSWER.findall(text)
    if answers == [BEHAVIOR]:
        return
    seen = ", ".join(repr(a) for a in answers) if answers else "no answer"
    raise error(
        f"ngspice ran without the kit's settings: ngbehavior is {seen}, not {BEHAVIOR!r}. "
        "signoff's run folder sets it; outside signoff, point SPICE_USERINIT_DIR at a folder "
        "from sika_meas.bench.write_kit_spiceinit"
    )


def with_probe(deck_text):
    """The deck with PROBE as the first line of its .control section."""
    m = _CONTROL.search(deck_text)
    if m is None:
        raise BenchError("the deck has no .control section, where the kit's settings are checked")
    if deck_text[m.end():].lstrip("\r\n").startswith(PROBE):
        return deck_text
    return deck_text[:m.end()] + "\n" + PROBE + deck_text[m.end():]


def write_kit_spiceinit(folder):
    """Write folder/.spiceinit: the kit's ngspice init file and one thread. Return folder."""
    try:
        kit = KIT_SPINIT.read_text()
    except OSError as exc:
        raise BenchError(f"cannot read the kit's ngspice init file: {exc}") from None
    if not re.search(rf"^\s*set\s+ngbehavior\s*=\s*{BEHAVIOR}\s*$", kit, re.M):
        raise BenchError(f"{KIT_SPINIT} does not set ngbehavior={BEHAVIOR}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.rstrip("\n") + "\nset num_threads=1\n")
    return folder


def run_batch(deck, workdir, log):
    deck = Path(workdir) / deck
    deck.write_text(with_probe(deck.read_text()))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    text = r.stdout + r.stderr
    Path(log).write_text(text)
    check_settings(text)
    if r.returncode != 0 or ngspice_failed(text):
        raise BenchError(f"ngspice failed on {deck} (see {Path(log).name})")
    return text
