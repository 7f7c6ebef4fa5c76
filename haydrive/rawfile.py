"""Reader for ngspice raw files, binary or ASCII, real data only.

A raw file holds one or more plots. Each plot is a text header (Title, Date, Plotname, Flags,
No. Variables, No. Points, then one line per variable under "Variables:"), followed either by
"Binary:" and No. Points x No. Variables little-endian float64 values, point by point, or by
"Values:" and, per point, its index and then one value per variable, each on its own line.

    read(path)        the transient plot's vectors, {name: array}, names in lower case
    read_plots(path)  all plots, each {"plotname", "flags", "vectors"}
"""
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is truncated, garbled or not what was asked for."""


def read(path):
    """Vectors of the last transient plot in the file, keyed by lower-case name (time first)."""
    plots = [p for p in read_plots(path) if p["plotname"].lower().startswith("transient")]
    if not plots:
        raise RawFileError(f"{path}: no transient analysis in the file")
    vectors = plots[-1]["vectors"]
    if next(iter(vectors)) != "time":
        raise RawFileError(f"{path}: the transient plot's first vector is not time")
    return vectors


def read_plots(path):
    data = Path(path).read_bytes()
    plots, pos = [], 0
    while data[pos:].strip():
        plot, pos = _read_plot(data, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def _read_plot(data, pos, path):
    """One plot starting at byte pos; returns it and the position just after it."""
    header, names = {}, []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:' (truncated or not a raw file)")
        try:
            line = data[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header near byte {pos}") from None
        pos = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            body = key
            break
        if key == "variables":
            names, pos = _variables(data, pos, header, path)
            continue
        if not colon and line.strip():
            raise RawFileError(f"{path}: garbled header line {line[:40]!r}")
        header[key] = value.strip()

    nvars, npoints = _count(header, "no. variables", path), _count(header, "no. points", path)
    if len(names) != nvars:
        raise RawFileError(f"{path}: header lists {len(names)} variables, says {nvars}")
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data (an AC plot); a transient is real")
    if body == "binary":
        values, pos = _binary(data, pos, nvars, npoints, path)
    else:
        values, pos = _ascii(data, pos, nvars, npoints, path)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values in the data (garbled)")
    vectors = {name: values[:, i].copy() for i, name in enumerate(names)}
    return {"plotname": header.get("plotname", ""), "flags": header.get("flags", ""), "vectors": vectors}, pos


def _count(header, key, path):
    try:
        n = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}' line") from None
    if n < 1:
        raise RawFileError(f"{path}: header says '{key}: {n}'")
    return n


def _variables(data, pos, header, path):
    """Names on the variable lines after 'Variables:' ('<index> <name> <type> ...'), and the end."""
    nvars = _count(header, "no. variables", path)
    names = []
    for i in range(nvars):
        end = data.find(b"\n", pos)
        fields = data[pos:end].decode("ascii", "replace").split() if end >= 0 else []
        if len(fields) < 3 or fields[0] != str(i):
            raise RawFileError(f"{path}: garbled variable line {i} in the header")
        names.append(fields[1].lower())
        pos = end + 1
    return names, pos


def _binary(data, pos, nvars, npoints, path):
    size = 8 * nvars * npoints
    if len(data) - pos < size:
        found = (len(data) - pos) // (8 * nvars)
        raise RawFileError(f"{path}: truncated: header says {npoints} points, file holds {found}")
    values = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos)
    return values.reshape(npoints, nvars), pos + size


def _ascii(data, pos, nvars, npoints, path):
    """Points as 'index value' then nvars - 1 lines of one value each; blank lines between points."""
    values = np.empty((npoints, nvars))
    tokens = []
    for point in range(npoints):
        while len(tokens) < nvars + 1:
            end = data.find(b"\n", pos)
            if end < 0:  # ngspice ends every line, the last one too
                raise RawFileError(f"{path}: truncated: header says {npoints} points, file holds {point}")
            tokens += data[pos:end].split()
            pos = end + 1
        if tokens[0] != str(point).encode():
            raise RawFileError(f"{path}: garbled data: point {point} is numbered {tokens[0][:20]!r}")
        try:
            values[point] = [float(x) for x in tokens[1:nvars + 1]]
        except ValueError:
            raise RawFileError(f"{path}: garbled value in point {point}") from None
        tokens = tokens[nvars + 1:]
    if tokens:
        raise RawFileError(f"{path}: garbled data: more values than {npoints} points")
    return values, pos
