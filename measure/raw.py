"""Reader of ngspice raw files.

ngspice writes a raw file as one or more plots, one after another. Each plot is a text header

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real                    (or complex)
    No. Variables: 3
    No. Points: 236
    Variables:
    \t0\ttime\ttime
    \t1\tv(vref)\tvoltage
    \t2\ti(idd)\tcurrent
    Binary:                        (or Values:)

followed by its data: for "Binary:", No. Points records of No. Variables little-endian doubles
(two doubles, real and imaginary, per value in a complex plot); for "Values:", one record per
point as text, the point's index and then one value a line ("re,im" in a complex plot).

read_raw(path) returns one Plot per plot: a dict of numpy arrays keyed by the lower-case vector
name as written. A vector made by `let vref = ...` is written as v(vref) (or i(idd) for a current),
so each v(NAME) and i(NAME) is also reachable as NAME, unless NAME is itself a vector of the plot
or both v(NAME) and i(NAME) exist. In a complex plot the scale (frequency) is real when its
imaginary part is zero. Anything that does not read cleanly raises RawError naming the file.
"""

from __future__ import annotations

import os
import re

import numpy as np

__all__ = ["RawError", "Plot", "read_raw", "read_plot"]


class RawError(Exception):
    """A raw file that is missing, truncated, empty or garbled."""


class Plot(dict):
    """One plot of a raw file: vectors by lower-case name, plus its header."""

    def __init__(self, vectors, title="", plotname="", flags="", names=(), path=""):
        super().__init__(vectors)
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = list(names)      # vector names in file order, lower case
        self.path = path

    @property
    def npoints(self):
        return len(self[self.names[0]]) if self.names else 0


# keys of a plot header that ngspice writes (and SPICE3 readers accept)
_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
         "dimensions", "option", "options", "variables", "binary", "values")
_NEXT_PLOT = re.compile(rb"\n(?=(?:Title|Plotname):)")


def _fail(path, what):
    raise RawError(f"raw file {path}: {what}")


def _readline(data, pos):
    """Return (line without newline, position after it, whether a newline ended it)."""
    end = data.find(b"\n", pos)
    if end < 0:
        return data[pos:], len(data), False
    return data[pos:end], end + 1, True


def _parse_header(data, pos, path, nplot):
    """Parse one plot header from pos; return (header dict, variable names, position of data)."""
    hdr = {}
    names = []
    where = f"plot {nplot + 1}"
    while True:
        if pos >= len(data):
            _fail(path, f"{where}: header ends before its data (no 'Binary:' or 'Values:' line)")
        raw, pos, _ = _readline(data, pos)
        line = raw.decode("latin-1").rstrip("\r")
        if not line.strip():
            continue
        if ":" not in line:
            _fail(path, f"{where}: header line does not parse: {line[:60]!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key not in _KEYS:
            _fail(path, f"{where}: unknown header line: {line[:60]!r}")
        if key == "variables":
            try:
                nvars = int(hdr["no. variables"])
            except (KeyError, ValueError):
                _fail(path, f"{where}: 'Variables:' comes without a valid 'No. Variables:' line")
            pending = [value] if value else []
            while len(names) < nvars:
                if pending:
                    vline = pending.pop()
                else:
                    if pos >= len(data):
                        _fail(path, f"{where}: variable list ends after {len(names)} of {nvars}")
                    vraw, pos, _ = _readline(data, pos)
                    vline = vraw.decode("latin-1").strip()
                if not vline:
                    continue
                parts = vline.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    _fail(path, f"{where}: variable line does not parse: {vline[:60]!r}")
                names.append(parts[1].lower())
            continue
        if key in ("binary", "values"):
            hdr["format"] = key
            break
        hdr[key] = value
    for need in ("flags", "no. variables", "no. points"):
        if need not in hdr:
            _fail(path, f"{where}: header has no '{need}' line")
    try:
        nvars = int(hdr["no. variables"])
        npoints = int(hdr["no. points"])
    except ValueError:
        _fail(path, f"{where}: 'No. Variables' or 'No. Points' is not an integer")
    if nvars < 1 or len(names) != nvars:
        _fail(path, f"{where}: {len(names)} variables listed, header says {nvars}")
    if npoints < 1:
        _fail(path, f"{where}: empty plot (No. Points: {npoints})")
    if len(set(names)) != len(names):
        _fail(path, f"{where}: a vector name appears twice")
    flags = hdr["flags"].lower().split()
    if "complex" in flags:
        hdr["complex"] = True
    elif "real" in flags:
        hdr["complex"] = False
    else:
        _fail(path, f"{where}: flags {hdr['flags']!r} are neither real nor complex")
    hdr["nvars"], hdr["npoints"] = nvars, npoints
    return hdr, names, pos


def _read_binary(data, pos, hdr, path, nplot):
    nvars, npoints, cplx = hdr["nvars"], hdr["npoints"], hdr["complex"]
    width = 2 if cplx else 1
    need = 8 * width * nvars * npoints
    have = len(data) - pos
    if have < need:
        whole = have // (8 * width * nvars)
        _fail(path, f"plot {nplot + 1}: truncated: {npoints} points in the header, "
                    f"data for {whole} ({have} of {need} bytes)")
    arr = np.frombuffer(data, dtype="<f8", count=width * nvars * npoints, offset=pos)
    arr = arr.reshape(npoints, nvars * width)
    if cplx:
        arr = arr[:, 0::2] + 1j * arr[:, 1::2]
    return arr.copy(), pos + need


def _read_ascii(data, pos, hdr, path, nplot):
    nvars, npoints, cplx = hdr["nvars"], hdr["npoints"], hdr["complex"]
    m = _NEXT_PLOT.search(data, pos)
    end = m.start() + 1 if m else len(data)
    block = data[pos:end]
    if not m and not block.endswith(b"\n"):
        _fail(path, f"plot {nplot + 1}: truncated: the last value line has no end")
    text = block.decode("latin-1")
    if cplx:
        text = text.replace(",", " ")
    try:
        vals = np.array(text.split(), dtype=float)
    except ValueError as exc:
        _fail(path, f"plot {nplot + 1}: a value does not parse ({exc})")
    per = 1 + nvars * (2 if cplx else 1)
    if vals.size != per * npoints:
        whole = vals.size // per
        _fail(path, f"plot {nplot + 1}: truncated or garbled: {npoints} points in the header, "
                    f"{vals.size} numbers in the data (about {whole} points)")
    arr = vals.reshape(npoints, per)
    if not np.array_equal(arr[:, 0], np.arange(npoints)):
        _fail(path, f"plot {nplot + 1}: point indices out of order: data garbled")
    arr = arr[:, 1:]
    if cplx:
        arr = arr[:, 0::2] + 1j * arr[:, 1::2]
    return arr, end


def read_raw(path):
    """Read every plot of the ngspice raw file at path (binary or ascii, real or complex).

    Returns a list of Plot (dicts of numpy arrays by lower-case name, with aliases NAME for
    v(NAME) and i(NAME)). Raises RawError for a missing, empty, truncated or garbled file.
    """
    path = os.fspath(path)
    if not os.path.exists(path):
        raise RawError(f"raw file {path}: missing")
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise RawError(f"raw file {path}: cannot be read ({exc})") from exc
    if not data.strip():
        _fail(path, "empty file")
    plots = []
    pos = 0
    while pos < len(data):
        if not data[pos:].strip():
            break
        hdr, names, pos = _parse_header(data, pos, path, len(plots))
        reader = _read_binary if hdr["format"] == "binary" else _read_ascii
        arr, pos = reader(data, pos, hdr, path, len(plots))
        if not np.all(np.isfinite(arr)):
            _fail(path, f"plot {len(plots) + 1}: data holds NaN or infinite values")
        vectors = {}
        for k, name in enumerate(names):
            col = arr[:, k]
            if hdr["complex"] and k == 0 and not np.any(col.imag):
                col = col.real.copy()
            vectors[name] = col
        _add_aliases(vectors)
        plots.append(Plot(vectors, title=hdr.get("title", ""), plotname=hdr.get("plotname", ""),
                          flags=hdr["flags"], names=names, path=path))
    if not plots:
        _fail(path, "no plot")
    return plots


def _add_aliases(vectors):
    plain = {}
    for name in list(vectors):
        m = re.fullmatch(r"[vi]\(([^(),]+)\)", name)
        if m:
            plain.setdefault(m.group(1), []).append(name)
    for alias, full in plain.items():
        if alias not in vectors and len(full) == 1:
            vectors[alias] = vectors[full[0]]


def read_plot(path, need=(), scale="time"):
    """Read the one plot of path that has the vector `scale` (default: time) and check that it
    holds every name in `need`. Raises RawError when no plot or several plots have the scale,
    or a needed vector is missing."""
    plots = [p for p in read_raw(path) if scale in p]
    if not plots:
        _fail(path, f"no plot has a '{scale}' vector")
    if len(plots) > 1:
        _fail(path, f"{len(plots)} plots have a '{scale}' vector; expected one")
    plot = plots[0]
    missing = [n for n in need if n not in plot]
    if missing:
        _fail(path, f"vector(s) missing: {', '.join(missing)} (has: {', '.join(plot.names)})")
    return plot
