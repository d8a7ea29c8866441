"""An ngspice session driven command by command (ngspice -p, its pipe mode).

A command bench that must choose its next analysis from the last one's result (the trim
bench: the code c1 from Vos(0), c2 from Vos(c1)) keeps one ngspice process, so the circuit,
its mismatch draw and its last solution stay loaded between steps.

    with NgPipe(workdir) as ng:
        out = ng.run("source deck.sp")          # the deck's .control section runs here
        ng.run("alter vcode dc = 3", "op")
        vos = ng.value("v(out) - v(inp)")

run() sends its commands and then an echo of a unique marker, and returns what ngspice
printed up to the marker. Anything ngspice calls an error, a process that ends, or a value
that does not parse raises NgPipeError; nothing is read as a zero. Each run() is also limited
by a count of output lines (max_lines), not by time.

A new session first asks ngspice for ngbehavior and raises NgPipeError unless it is hsa, the
kit's setting (see sika_meas.bench: signoff's run folder brings it, write_kit_spiceinit
outside signoff).
"""

import re
import subprocess

from .bench import PROBE, check_settings
from .common import MeasureError

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no such vector|"
                    r"doanalyses: |timestep too small|singular matrix|is not available|"
                    r"no such file|unknown subckt|could not find|not a valid .* line", re.I)
_VALUE = re.compile(r"^\s*(.+?)\s*=\s*([-+0-9.eE]+)\s*$")


class NgPipeError(MeasureError):
    """The ngspice session failed or printed something that cannot be used."""


class NgPipe:
    def __init__(self, workdir, ngspice="ngspice", max_lines=200000, log=None):
        self.max_lines = max_lines
        self.log = log
        self._n = 0
        try:
            self.proc = subprocess.Popen([ngspice, "-p"], cwd=workdir, stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                         text=True, bufsize=1)
        except OSError as exc:
            raise NgPipeError(f"cannot start {ngspice}: {exc}") from None
        # unset, ngspice answers with an error line, which run() raises on
        try:
            answer = self.run(PROBE)
        except NgPipeError as exc:
            answer = str(exc)
        try:
            check_settings(answer, NgPipeError)
        except NgPipeError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()

    def run(self, *commands):
        """Send the commands; return ngspice's output up to the marker. Raise on an error."""
        self._n += 1
        marker = f"__ngpipe_done_{self._n}__"
        try:
            for c in commands:
                self.proc.stdin.write(c + "\n")
            self.proc.stdin.write(f"echo {marker}\n")
            self.proc.stdin.flush()
        except OSError as exc:
            raise NgPipeError(f"ngspice is gone: {exc}") from None
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if line == "":
                raise NgPipeError("ngspice ended before the marker; last output:\n"
                                  + "".join(lines[-20:]))
            if self.log is not None:
                self.log.write(line)
            # the marker's own line; after an error ngspice may print it behind a prompt
            if line.rstrip().endswith(marker) and f"echo {marker}" not in line:
                break
            lines.append(line)
            if len(lines) > self.max_lines:
                raise NgPipeError(f"more than {self.max_lines} lines of output for {commands!r}")
        text = "".join(lines)
        for line in lines:
            if _ERROR.search(line) and "-> " not in line:
                raise NgPipeError(f"ngspice error on {commands!r}: {line.strip()}")
        return text

    def value(self, expr):
        """The real value of an expression of the current plot (print EXPR)."""
        text = self.run(f"print {expr}")
        for line in text.splitlines():
            m = _VALUE.match(line)
            if m and "-> " not in line:
                try:
                    return float(m.group(2))
                except ValueError:
                    break
        raise NgPipeError(f"no value for {expr!r} in {text!r}")

    def figure(self, text, name):
        """The number printed as 'name = number' in a run()'s output."""
        for line in text.splitlines():
            m = _VALUE.match(line)
            if m and m.group(1).strip() == name:
                return float(m.group(2))
        raise NgPipeError(f"no {name} in the output")
