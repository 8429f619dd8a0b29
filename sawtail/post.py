"""Figures of the pattern and leakage benches, printed as 'name = value' after their decks.

Usage: python3 -m sawtail.post pattern|leakage, in a signoff run (SIGNOFF_DIR and SIGNOFF_VDD set).
"""

import os
import sys
from pathlib import Path

from sawtail import measure, stimulus, waveform

OUTPUTS = [f"v(q{bit})" for bit in range(stimulus.BITS)]


# virtual supplies behind the sleep headers
RAILS = ["v(xmacro.xrdec.vwl)", "v(xmacro.xwdec.vwl)", "v(xmacro.xdelay.vse)"]


def pattern(folder, vdd, bench="pattern"):
    table = waveform.read(folder / "pattern.raw")
    cycles = stimulus.bench_cycles(bench)
    array = stimulus.initial_array(cycles)
    reads = stimulus.expected_reads(cycles, array)
    asleep = next((index for index, cycle in enumerate(cycles) if cycle.get("sleep")), len(cycles))
    errors, access = measure.read_results(table, "v(clk)", vdd, [read for read in reads if read[0] < asleep],
                                          OUTPUTS)
    # A cycle asleep selects no row, so its wordlines count as idle.
    selected = {}
    for index, cycle in enumerate(cycles):
        if cycle.get("sleep"):
            continue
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
    if bench == "pattern":
        sleep(table, vdd, cycles, array)


def sleep(table, vdd, cycles, array):
    """Outputs held asleep and read back after the wake-up cycle, the first read's access, and the largest sag of
    a virtual supply in any cycle that reads or writes awake."""
    checks, wake_read = stimulus.sleep_checks(cycles, array)
    print(f"sleep_errors = {measure.final_errors(table, 'v(clk)', vdd, checks, OUTPUTS)}")
    expected = dict(stimulus.expected_reads(cycles, array))[wake_read]
    _, access = measure.read_results(table, "v(clk)", vdd, [(wake_read, expected)], OUTPUTS)
    if access is not None:
        print(f"wake_access_ns = {access * 1e9:.4f}")
    active = [index for index, cycle in enumerate(cycles)
              if not cycle.get("sleep") and (cycle["write"] or cycle["read"] is not None)]
    sag = measure.rail_sag(table, "v(clk)", vdd, "v(vdd)", RAILS, active)
    print(f"rail_sag_pct = {sag / vdd * 100:.3f}")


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
