"""Waveforms from ngspice rawfiles."""

from pathlib import Path

import numpy as np


class Table:
    """Named columns over one time axis."""

    def __init__(self, names, rows):
        if len(names) < 2 or names[0].lower() != "time":
            raise ValueError("a waveform table starts with a time column and has at least one signal")
        data = np.asarray(rows, dtype=float)
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
            raise ValueError(f"a waveform table needs {len(names)} columns and two rows or more")
        if not np.all(np.isfinite(data)):
            raise ValueError("a waveform table holds a value that is not a number")
        if np.any(np.diff(data[:, 0]) < 0):
            raise ValueError("the time column of a waveform table runs backwards")
        self.time = data[:, 0]
        self.columns = {name.lower(): data[:, index] for index, name in enumerate(names) if index}

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise KeyError(f"the waveform table has no signal {name}") from None


def read(path):
    """The real vectors of one binary ngspice rawfile; a missing file, vector or number raises."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary ngspice rawfile")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), (index, value.strip()))
    try:
        count = int(fields["no. variables"][1])
        points = int(fields["no. points"][1])
        first = fields["variables"][0] + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no readable variable or point count") from None
    if "complex" in fields.get("flags", (0, ""))[1]:
        raise ValueError(f"{path} holds complex data")
    names = [line.split()[1] for line in header[first:first + count]]
    if len(names) != count:
        raise ValueError(f"{path} names {len(names)} of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    return Table(names, np.frombuffer(body, dtype="<f8").reshape(points, count))
