"""Reader for ngspice raw files, binary and ascii.

A raw file holds one or more plots. Each plot is a text header

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real                      (or complex)
    No. Variables: 3
    No. Points: 170
    Variables:
            0       time    time
            1       v(a)    voltage
            ...
    Binary:                          (or Values:)

followed by the data. Binary data are little-endian float64, point by point,
one value per variable (two, real and imaginary, for a complex plot). Ascii
data are, for each point, its index and then one value per variable
("re,im" for a complex plot). ngspice writes both forms (`set filetype=ascii`
selects the second), and puts several plots one after the other in one file
when `write` is given vectors of several plots.

read_raw returns one plot as a dict from lower-cased vector name, as ngspice
writes it ("time", "frequency", "v-sweep", "v(out)", "i(vdd)"), to a numpy
array. Anything that does not read cleanly raises RawError: a missing or empty
file, a header line that does not parse, a variable count that does not match
the header, data shorter than the header says (truncated), unreadable or extra
data, a NaN or infinity.
"""

import os

import numpy as np

from .common import MeasureError

_OPTIONAL_KEYS = ("title", "date", "command", "option", "offset", "dimensions")


class RawError(MeasureError):
    """A raw file, or a vector asked of it, could not be read."""


class RawPlot(dict):
    """One plot of a raw file: vector name -> numpy array.

    Attributes: title, plotname, flags (list of str), scale (name of the
    independent variable, the first vector; "" for an operating point, which
    has none), complex (bool), path.
    Asking for a vector that is not there raises RawError naming those that are.
    """

    def __init__(self, *args, title="", plotname="", flags=(), scale="", is_complex=False, path=""):
        super().__init__(*args)
        self.title = title
        self.plotname = plotname
        self.flags = list(flags)
        self.scale = scale
        self.complex = is_complex
        self.path = path

    def __missing__(self, key):
        raise RawError(
            f"{self.path}: plot '{self.plotname}' has no vector {key!r}; it has {sorted(self)}"
        )


def read_raw(path, plot=-1):
    """Read one plot of an ngspice raw file (the last one unless `plot` gives its index)."""
    plots = read_raw_plots(path)
    try:
        return plots[plot]
    except (IndexError, TypeError):
        raise RawError(f"{path}: no plot {plot!r} (the file holds {len(plots)})") from None


def read_raw_plots(path):
    """Read every plot of an ngspice raw file, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as exc:
        raise RawError(f"{path}: cannot read: {exc.strerror or exc}") from None
    if not buf.strip():
        raise RawError(f"{path}: empty file")
    plots = []
    pos = 0
    while True:
        pos = _skip_blank(buf, pos)
        if pos >= len(buf):
            break
        plot, pos = _read_plot(buf, pos, path, len(plots))
        plots.append(plot)
    return plots


def _skip_blank(buf, pos):
    while pos < len(buf) and buf[pos] in b" \t\r\n":
        pos += 1
    return pos


def _next_line(buf, pos, path, what):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: file ends inside the {what}")
    try:
        line = buf[pos:end].decode("utf-8").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: unreadable bytes in the {what} at byte {pos}") from None
    return line, end + 1


def _header_int(value, key, path):
    try:
        n = int(value.strip())
    except ValueError:
        raise RawError(f"{path}: header '{key}' is not an integer: {value.strip()!r}") from None
    return n


def _read_plot(buf, pos, path, index):
    where = f"header of plot {index}"
    head = {}
    # Header lines up to "Variables:".
    while True:
        line, pos = _next_line(buf, pos, path, where)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        k = key.strip().lower()
        if not sep:
            raise RawError(f"{path}: {where}: line does not parse: {line!r}")
        if k == "variables":
            if value.strip():
                raise RawError(f"{path}: {where}: unexpected text after 'Variables:': {line!r}")
            break
        if k in ("plotname", "flags", "no. variables", "no. points") or k in _OPTIONAL_KEYS:
            if k in head and k not in ("option", "command"):
                raise RawError(f"{path}: {where}: '{key}' given twice")
            head[k] = value.strip()
        else:
            raise RawError(f"{path}: {where}: line does not parse: {line!r}")
    for k in ("plotname", "flags", "no. variables", "no. points"):
        if k not in head:
            raise RawError(f"{path}: {where}: no '{k}' line")
    nvars = _header_int(head["no. variables"], "No. Variables", path)
    npoints = _header_int(head["no. points"], "No. Points", path)
    if nvars < 1 or npoints < 0:
        raise RawError(f"{path}: {where}: {nvars} variables, {npoints} points")
    flags = head["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: {where}: flags say neither real nor complex: {head['flags']!r}")
    is_complex = "complex" in flags

    # Variable lines, then "Binary:" or "Values:".
    names = []
    while True:
        line, pos = _next_line(buf, pos, path, where)
        if not line.strip():
            continue
        stripped = line.strip().lower()
        if stripped in ("binary:", "values:"):
            form = stripped[:-1]
            break
        tok = line.split()
        if len(tok) < 3:
            raise RawError(f"{path}: {where}: variable line does not parse: {line!r}")
        try:
            idx = int(tok[0])
        except ValueError:
            raise RawError(f"{path}: {where}: variable line does not parse: {line!r}") from None
        if idx != len(names):
            raise RawError(f"{path}: {where}: variable {len(names)} is numbered {idx}")
        names.append(tok[1].lower())
    if len(names) != nvars:
        raise RawError(
            f"{path}: {where}: header says {nvars} variables, {len(names)} are listed"
        )
    if len(set(names)) != len(names):
        raise RawError(f"{path}: {where}: a vector name is repeated: {names}")

    if form == "binary":
        data, pos = _binary_data(buf, pos, nvars, npoints, is_complex, path, index)
    else:
        data, pos = _ascii_data(buf, pos, nvars, npoints, is_complex, path, index)
    if not np.all(np.isfinite(data)):
        bad = np.argwhere(~np.isfinite(data))[0]
        raise RawError(
            f"{path}: plot {index}: non-finite value (NaN or infinity) at point {bad[0]}, "
            f"vector {names[bad[1]]!r}"
        )

    plot = RawPlot(
        title=head.get("title", ""),
        plotname=head["plotname"],
        flags=flags,
        scale="" if head["plotname"].lower().startswith("operating point") else names[0],
        is_complex=is_complex,
        path=path,
    )
    for i, name in enumerate(names):
        col = data[:, i].copy()
        if i == 0 and is_complex and np.all(col.imag == 0):
            col = col.real.copy()  # the scale (frequency) is real; ngspice writes 0 as its imaginary part
        plot[name] = col
    return plot, pos


def _binary_data(buf, pos, nvars, npoints, is_complex, path, index):
    width = 2 if is_complex else 1
    nbytes = 8 * width * nvars * npoints
    if len(buf) - pos < nbytes:
        raise RawError(
            f"{path}: plot {index}: truncated: {npoints} points of {nvars} variables need "
            f"{nbytes} bytes, {len(buf) - pos} are left"
        )
    raw = np.frombuffer(buf, dtype="<f8", count=width * nvars * npoints, offset=pos)
    pos += nbytes
    rest = _skip_blank(buf, pos)
    if rest < len(buf) and not _starts_plot(buf, rest):
        raise RawError(
            f"{path}: plot {index}: {len(buf) - pos} bytes after the data that are not a plot "
            "(No. Points does not match the data)"
        )
    if is_complex:
        arr = raw.reshape(npoints, nvars, 2)
        data = arr[:, :, 0] + 1j * arr[:, :, 1]
    else:
        data = raw.reshape(npoints, nvars).astype(float)
    return data, pos


def _starts_plot(buf, pos):
    head = buf[pos:pos + 16].lower()
    return head.startswith(b"title:") or head.startswith(b"plotname:")


def _ascii_data(buf, pos, nvars, npoints, is_complex, path, index):
    dtype = complex if is_complex else float
    data = np.empty((npoints, nvars), dtype=dtype)
    point = 0
    col = nvars  # column of the next value; nvars means "expecting a point index"
    lineno = buf.count(b"\n", 0, pos) + 1
    while point < npoints:
        if pos >= len(buf):
            raise RawError(
                f"{path}: plot {index}: truncated: {point} of {npoints} points in the file"
            )
        end = buf.find(b"\n", pos)
        if end < 0:
            end = len(buf)
        try:
            line = buf[pos:end].decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{path}: plot {index}: unreadable bytes on line {lineno}") from None
        pos = end + 1
        for tok in line.split():
            if point >= npoints:
                raise RawError(f"{path}: plot {index}: extra data on line {lineno}: {tok!r}")
            if col == nvars:
                try:
                    idx = int(tok)
                except ValueError:
                    raise RawError(
                        f"{path}: plot {index}: line {lineno}: expected point index {point}, "
                        f"got {tok!r}"
                    ) from None
                if idx != point:
                    raise RawError(
                        f"{path}: plot {index}: line {lineno}: point {point} is numbered {idx}"
                    )
                col = 0
                continue
            data[point, col] = _ascii_value(tok, is_complex, path, index, lineno)
            col += 1
            if col == nvars:
                point += 1
        lineno += 1
    if col != nvars:
        raise RawError(f"{path}: plot {index}: truncated inside point {point}")
    rest = _skip_blank(buf, min(pos, len(buf)))
    if rest < len(buf) and not _starts_plot(buf, rest):
        raise RawError(
            f"{path}: plot {index}: data after the {npoints} points that the header gives"
        )
    return data, min(pos, len(buf))


def _ascii_value(tok, is_complex, path, index, lineno):
    try:
        if is_complex:
            re, sep, im = tok.partition(",")
            if not sep:
                raise ValueError
            return complex(float(re), float(im))
        if "," in tok:
            raise ValueError
        return float(tok)
    except ValueError:
        raise RawError(f"{path}: plot {index}: line {lineno}: value does not parse: {tok!r}") from None
