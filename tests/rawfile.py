"""Writes synthetic binary rawfiles in ngspice's layout for the tests."""

import numpy as np


def write(path, time, signals, points=None):
    names = ["time", *signals]
    data = np.column_stack([time, *signals.values()]).astype("<f8")
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if not index else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path
