"""Read ngspice raw files (binary or ascii, real or complex) as written by `write`."""
import os
import re

import numpy as np


class RawError(Exception):
    pass


class Raw:
    """One plot of a raw file: title, plotname, vector names and their values."""

    def __init__(self, title, plotname, names, columns):
        self.title = title
        self.plotname = plotname
        self.names = list(names)
        self._columns = columns
        self._exact = {}
        self._canon = {}
        for name in reversed(self.names):  # the first of two equal keys wins
            self._exact[_flat(name)] = name
            self._canon[_key(name)] = name

    def __getitem__(self, name):
        flat = _flat(name)
        found = self._exact.get(flat) or self._canon.get(_key(flat))
        if found is None:
            raise RawError(f"no vector {name!r} in plot {self.plotname!r}; "
                           f"available: {', '.join(self.names)}")
        return self._columns[found]

    @property
    def time(self):
        return np.real(self["time"])

    @property
    def frequency(self):
        return np.real(self["frequency"])


def _flat(name):
    return str(name).strip().lower().replace(" ", "")


def _key(name):
    """Node voltages as 'x', branch currents as 'x#branch'."""
    n = _flat(name)
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    if n.startswith("i(") and n.endswith(")"):
        return n[2:-1] + "#branch"
    return n


_HEADER_LINE = re.compile(rb"^[A-Za-z]", re.M)


def read_raws(path):
    """Every plot in an ngspice raw file, in file order."""
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such raw file")
    with open(path, "rb") as f:
        buf = f.read()
    if not buf.strip():
        raise RawError(f"{path}: raw file is empty")
    plots = []
    pos = 0
    while buf[pos:].strip():
        plot, pos = _read_plot(buf, pos, path)
        plots.append(plot)
    return plots


def read_raw(path):
    """The first plot of an ngspice raw file (the whole file is checked)."""
    return read_raws(path)[0]


def _count(fields, key, path):
    label = key.title()
    if key not in fields:
        raise RawError(f"{path}: garbled header, no '{label}:' line")
    try:
        n = int(fields[key])
    except ValueError:
        raise RawError(f"{path}: garbled header, '{label}: {fields[key]}' is not a count") from None
    if n < 0:
        raise RawError(f"{path}: garbled header, '{label}: {n}' is negative")
    return n


def _read_plot(buf, pos, path):
    fields = {}
    names = None
    mode = None
    lines = _lines(buf, pos)
    for line, pos in lines:
        if not line.strip():
            continue
        if line.strip() in ("Binary:", "Values:"):
            mode = line.strip()
            break
        if ":" not in line:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        key, value = (s.strip() for s in line.split(":", 1))
        if key.lower() == "variables":
            nvars = _count(fields, "no. variables", path)
            names = []
            for i in range(nvars):
                var, pos = next(lines, ("", pos))
                parts = var.split()
                if len(parts) < 3 or parts[0] != str(i):
                    raise RawError(f"{path}: garbled header, variable {i} reads {var[:60]!r}")
                names.append(parts[1])
        else:
            fields[key.lower()] = value
    if mode is None:
        raise RawError(f"{path}: garbled header, no 'Binary:' or 'Values:' line")
    nvars = _count(fields, "no. variables", path)
    npoints = _count(fields, "no. points", path)
    if names is None:
        raise RawError(f"{path}: garbled header, no 'Variables:' line")
    if nvars == 0:
        raise RawError(f"{path}: garbled header, no variables")
    for key in ("plotname", "flags"):
        if key not in fields:
            raise RawError(f"{path}: garbled header, no '{key.title()}:' line")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise RawError(f"{path}: garbled header, unknown flags {fields['flags']!r}")

    if mode == "Binary:":
        need = npoints * nvars * width * 8
        if len(buf) - pos < need:
            raise RawError(f"{path}: truncated data in plot {fields['plotname']!r}: "
                           f"{len(buf) - pos} bytes, header announces {need}")
        values = np.frombuffer(buf, "<f8", npoints * nvars * width, pos)
        end = pos + need
    else:
        m = _HEADER_LINE.search(buf, pos)
        end = m.start() if m else len(buf)
        text = buf[pos:end]
        if m is None and not text.endswith(b"\n"):
            raise RawError(f"{path}: truncated data, the last line is incomplete")
        tokens = text.replace(b",", b" ").split()
        per_point = 1 + nvars * width
        if len(tokens) != npoints * per_point:
            raise RawError(f"{path}: truncated or garbled data in plot {fields['plotname']!r}: "
                           f"{len(tokens)} numbers, header announces {npoints * per_point}")
        table = np.array(tokens, dtype=object).reshape(npoints, per_point)
        try:
            numbers = [int(a) for a in table[:, 0]]
            values = table[:, 1:].astype(float).ravel()
        except ValueError as e:
            raise RawError(f"{path}: garbled data: {e}") from None
        if numbers != list(range(npoints)):
            raise RawError(f"{path}: garbled data, point numbers out of order")

    table = values.reshape(npoints, nvars * width)
    if width == 2:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    columns = {name: table[:, i].copy() for i, name in enumerate(names)}
    title = fields.get("title", "")
    return Raw(title, fields["plotname"], names, columns), end


def _lines(buf, pos):
    """(line, position after it) from pos; stops at the end of buf."""
    while pos < len(buf):
        nl = buf.find(b"\n", pos)
        stop = len(buf) if nl < 0 else nl + 1
        yield buf[pos:stop].decode("utf-8", "replace").rstrip("\r\n"), stop
        pos = stop
