#!/usr/bin/env python3
"""trim: the two-point trim of one mismatch seed, with the code set on the pins (command bench).

signoff runs this once per seed (SIGNOFF_SEED; the header switches mismatch on). One ngspice
session (sika_meas.ngpipe) holds the whole buffer (bench fixture: 10 uA bias, 1 kohm drivers,
fb_gate closed, 10 kohm to VDD/2 and 20 pF; lock high; IN+ at VDD/2) for the whole seed, so
every reading is of the same part:
  1. a transient from EN low at code 0 settles; its end state seeds the operating point with EN
     high (benches/opseed.sp; design review DR-4 and DR-11: one settling transient a seed);
  2. each Vos(c) = V(OUT) - V(IN+) is an operating point with code c on the pins (alter of the
     code source, the pins decoded as in the trim_step bench), solved from the last one.
The codes are found exactly as the tester does (sika_meas.tester.run_procedure, the
architecture's tester procedure): Vos(0), c1 from the nominal step, the part's step from Vos(c1),
c2 where |Vos(c1)| is above half a step. Each "pass" reads Vos(0) again, so the procedure's
check that Vos(0) repeats (within 50 uV) runs on this part too; no pass can be disturbed
(vdiff 0). The final code is then read at 0 C and 70 C for the drift.
Figures: trim_pass (1 if |Vos(final code)| <= 250 uV at 27 C, else 0; 0 for a rejected part),
vos_trimmed_uv (|Vos(final)|; for a rejected part, |Vos(0)|), vos_untrimmed_uv (Vos(0), signed),
drift_uv_per_c (|Vos(final, 70 C) - Vos(final, 0 C)| / 70 K), final_code, part_step_uv,
op_diff_mv. Exits non-zero when the simulation or a measurement fails.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sika_meas.bench import kit_include  # noqa: E402
from sika_meas.ngpipe import NgPipe  # noqa: E402
from sika_meas.tester import run_procedure  # noqa: E402
from sika_meas.trim import NOMINAL_STEP  # noqa: E402

S_NOM = NOMINAL_STEP  # the datasheet's typical step (sika_meas.trim)
TRIM_LIMIT = 250e-6


def deck(env, kit):
    """The ngspice deck: trim_step's fixture, code decoder and seeding transient, no sweep."""
    text = (ROOT / "benches/trim_step.sp").read_text()
    body, ctl = text.split(".control\n")
    body = body.replace("$ROOT", str(ROOT))
    seed_ctl = ctl.split("dc vcode")[0]
    # the header sets vdd for the corner; the deck's own default goes
    lines = [l for l in body.splitlines() if not l.lower().startswith(".param vdd")]
    title = "trim: one seed, code on the pins, operating points"
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", kit]
                     + lines[1:]) + "\n.control\nset num_threads=1\n" + seed_ctl + ".endc\n.end\n"


def vos_at(ng, code, temp):
    """Vos with the code on the pins at a temperature: one operating point."""
    ng.run(f"option temp={temp}", f"alter vcode dc = {code}", "op")
    return ng.value("v(oa) - v(inp_s)")


def main():
    env = os.environ
    try:
        out = Path(env["SIGNOFF_DIR"])
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        env["SIGNOFF_HEADER"]
    except (KeyError, OSError) as exc:
        print(f"trim: cannot start: {exc}", file=sys.stderr)
        return 1
    kit = kit_include(netlist)  # the controller's cells
    sp = out / "trim.sp"
    sp.write_text(deck(env, kit))
    with open(out / "trim.log", "w") as log, NgPipe(out, log=log) as ng:
        first = ng.run(f"source {sp}")
        op_diff = ng.figure(first, "op_diff_mv")
        res = run_procedure(lambda code: (vos_at(ng, 0, 27), vos_at(ng, code or 0, 27), 0.0), S_NOM)
        vos0 = res.passes[0].vos0  # the first pass's Vos(0); every pass repeats it within 50 uV
        final = res.code if res.accepted else 0
        trimmed = res.vos_final if res.accepted else abs(vos0)
        drift = abs(vos_at(ng, final, 70) - vos_at(ng, final, 0)) / 70.0
    print(f"op_diff_mv = {op_diff:.6g}")
    print(f"vos_untrimmed_uv = {vos0 * 1e6:.6g}")
    print(f"final_code = {final}")
    print(f"vos_trimmed_uv = {trimmed * 1e6:.6g}")
    print(f"trim_pass = {1 if res.accepted and trimmed <= TRIM_LIMIT else 0}")
    print(f"drift_uv_per_c = {drift * 1e6:.6g}")
    print(f"part_step_uv = {res.step * 1e6:.6g}" if res.step else "part_step_uv = 0")
    if not res.accepted:
        print(f"trim: part rejected: {res.reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
