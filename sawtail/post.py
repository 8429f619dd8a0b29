"""Figures of the pattern and leakage benches, printed as 'name = value' after their decks.

Usage: python3 -m sawtail.post pattern|leakage, in a signoff run (SIGNOFF_DIR and SIGNOFF_VDD set).
"""

import os
import sys
from pathlib import Path

from sawtail import measure, stimulus, waveform

OUTPUTS = [f"v(q{bit})" for bit in range(stimulus.BITS)]


def pattern(folder, vdd):
    table = waveform.read(folder / "pattern.raw")
    cycles = stimulus.pattern_cycles()
    reads = stimulus.expected_reads(cycles, stimulus.initial_array(cycles))
    errors, access = measure.read_results(table, "v(clk)", vdd, reads, OUTPUTS)
    selected = {}
    for index, cycle in enumerate(cycles):
        if cycle["write"]:
            selected.setdefault(f"v(xmacro.wwl{cycle['write'][0]})", []).append(index)
        if cycle["read"] is not None:
            selected.setdefault(f"v(xmacro.rwl{cycle['read']})", []).append(index)
    wordlines = [f"v(xmacro.{kind}wl{row})" for kind in "wr" for row in range(stimulus.ROWS)]
    print(f"errors = {errors}")
    if access is not None:
        print(f"access_ns = {access * 1e9:.4f}")
    # The first nanosecond is the start from the initial conditions, when every node but the array and the sense
    # latches steps up from 0 V with the supplies.
    start = 1e-9
    print(f"stray_wordline_v = {measure.stray_wordline(table, 'v(clk)', vdd, wordlines, selected, start):.4f}")


def leakage(folder, vdd):
    table = waveform.read(folder / "leakage.raw")
    ratio = measure.leakage_ratio(table.time, table["i(vheld_on)"], table["i(vstandby)"])
    # The settled mean, not the last point: the trapezoidal rule rings from step to step on this current (-0.022 and
    # +0.072 pA about a mean of 0.025 pA at fs_hot). Under 50 fA at tt, so printed in picoamperes.
    print(f"standby_pa = {measure.settled(table.time, table['i(vstandby)']) * 1e12:.4g}")
    print(f"ratio = {ratio:.4f}")


def main(bench):
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    {"pattern": pattern, "leakage": leakage}[bench](folder, vdd)


if __name__ == "__main__":
    main(sys.argv[1])
