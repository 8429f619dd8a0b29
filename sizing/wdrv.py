"""Write driver settling and cell flip time at every corner."""

import csv
import io
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit
from rowdec import CELLS
from sawtail import waveform
from sawtail.measure import first_crossing, integral, peak, settle_time, trough, value_at

BLOCK = kit.ROOT / "spice" / "sawtail_wdrv.spice"
OUT = Path(__file__).resolve().parent / "tables" / "wdrv.csv"

# the other 15 rows of the column and the other 15 drivers on the shared WEN latch
ROWS = 16
COLUMNS = 16
WIRE = "15f"
SLEW = 100e-12

# edges at the latch inputs (ns)
D_EDGES = (4.0, 8.0, 14.0)
WEN_EDGES = (12.0, 16.0)
WORDLINE = ((1.0, 1.5), (5.0, 1.5))
STOP = 19.0

# bitline settling window after an edge
SETTLE = 3e-9


def steps(edges, start):
    points, level = [(0.0, start)], start
    for edge in edges:
        points += [(edge * 1e-9, level), (edge * 1e-9 + SLEW, 1 - level)]
        level = 1 - level
    return points


def pwl(points, vdd):
    return " ".join(f"{time:.4g} {level * vdd:.4g}" for time, level in points)


def deck(corner):
    vdd = corner["vdd"]
    junctions = kit.junctions(0.42)
    pulses = [(0.0, 0)]
    for start, width in WORDLINE:
        pulses += [(start * 1e-9, 0), (start * 1e-9 + SLEW, 1), ((start + width) * 1e-9, 1), ((start + width) * 1e-9 + SLEW, 0)]
    lines = [
        kit.header(corner),
        f".include {Path(os.environ['PDK_ROOT'], CELLS)}",
        f".include {BLOCK}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vdin din 0 pwl({pwl(steps(D_EDGES, 0), vdd)})",
        f"vwin wenin 0 pwl({pwl(steps(WEN_EDGES, 1), vdd)})",
        f"vwwl WWL 0 pwl({pwl(pulses, vdd)})",
        "xdlatch din VSS VSS VSS VDD VDD dlatch sky130_fd_sc_hd__dlxtn_1",
        "xwlatch wenin VSS VSS VSS VDD VDD wenall sky130_fd_sc_hd__dlxtn_1",
        "vdsense dlatch D 0",
        "vwsense wenall WEN 0",
        "xdriver D WEN WBL WBLB VDD VSS sawtail_wdrv",
        f"cwbl WBL VSS {WIRE}",
        f"cwblb WBLB VSS {WIRE}",
    ]

    # unselected cells hold the far side of their pass gates at vdd, the worst leakage into a low line
    for row in range(1, ROWS):
        lines.append(f"XMoff{row} WBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}")
        lines.append(f"XMoffb{row} WBLB VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}")

    # the cell under test
    lines += [
        f"XMc1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}",
        f"XMc2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {junctions}",
        f"XMc3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}",
        f"XMc4 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {junctions}",
        f"XMc5 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}",
        f"XMc6 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}",
        f".ic v(Q)={vdd} v(QB)=0",
    ]

    for column in range(1, COLUMNS):
        lines.append(f"xload{column} VSS WEN bl{column} blb{column} VDD VSS sawtail_wdrv")
        lines.append(f"cbl{column} bl{column} VSS 25f")
        lines.append(f"cblb{column} blb{column} VSS 25f")

    lines += [
        ".control",
        "set num_threads=1",
        f"tran 2p {STOP}n 0 10p",
        "write waves.raw v(D) v(WEN) v(WBL) v(WBLB) v(WWL) v(Q) v(QB) i(vdsense) i(vwsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def measure(name, corner):
    with tempfile.TemporaryDirectory() as folder:
        kit.run(deck(corner), folder, title=f"write driver at {name}")
        waves = waveform.read(Path(folder) / "waves.raw")
    vdd = corner["vdd"]
    half = vdd / 2
    time = waves.time
    data, enable = waves["v(d)"], waves["v(wen)"]
    line, line_bar = waves["v(wbl)"], waves["v(wblb)"]
    wordline = waves["v(wwl)"]
    split = waves["v(q)"] - waves["v(qb)"]
    result = {"corner": name}

    # cell flips, a 0 then a 1, each with the bitline already driven
    flips, bumps, kept = [], [], []
    for (start, width), rising in zip(WORDLINE, (False, True)):
        opened = first_crossing(time, wordline, half, 1, start * 1e-9)
        closed = (start + width + 1.0) * 1e-9
        try:
            flipped = first_crossing(time, split, 0.0, 1 if rising else -1, opened)
        except ValueError:
            raise RuntimeError(f"cell did not flip at {name}") from None
        flips.append(flipped - opened)
        low_line = line if not rising else line_bar
        bumps.append(peak(time, low_line, start * 1e-9, closed))
        final = value_at(time, split, closed)
        kept.append(final / vdd if rising else -final / vdd)
    result["flip0_ns"], result["flip1_ns"] = flips[0] * 1e9, flips[1] * 1e9
    result["wbl_bump_mv"] = max(bumps) * 1e3
    result["held_frac"] = min(kept)

    # D edges while WEN is high: both lines settle
    worst_d, fall_delay, fall_time = 0.0, 0.0, 0.0
    for edge, rising in zip(D_EDGES[:2], (True, False)):
        try:
            moment = first_crossing(time, data, half, 1 if rising else -1, edge * 1e-9)
        except ValueError:
            raise RuntimeError(f"D edge missing at {name}") from None
        for wave, goes_high in ((line, rising), (line_bar, not rising)):
            target = vdd if goes_high else 0.0
            worst_d = max(worst_d, settle_time(time, wave, target, 0.1 * vdd, moment, moment + SETTLE) - moment)
        if not rising:
            fall_delay = first_crossing(time, line, half, -1, moment) - moment
            fall_time = (first_crossing(time, line, 0.1 * vdd, -1, moment)
                         - first_crossing(time, line, 0.9 * vdd, -1, moment))
    result["d_wbl_fall_ns"] = fall_delay * 1e9
    result["wbl_fall_time_ns"] = fall_time * 1e9
    result["d_settle_ns"] = worst_d * 1e9

    # WEN edges: lines released high, then driven again
    worst_wen = 0.0
    for edge, rising, wave, target in ((WEN_EDGES[0], False, line, vdd), (WEN_EDGES[1], True, line_bar, 0.0)):
        try:
            moment = first_crossing(time, enable, half, 1 if rising else -1, edge * 1e-9)
        except ValueError:
            raise RuntimeError(f"WEN edge missing at {name}") from None
        worst_wen = max(worst_wen, settle_time(time, wave, target, 0.1 * vdd, moment, moment + SETTLE) - moment)
    result["wen_settle_ns"] = worst_wen * 1e9

    # D moves while WEN is low: both lines stay high
    released = first_crossing(time, enable, half, -1, WEN_EDGES[0] * 1e-9)
    idle = released + 1.0e-9, WEN_EDGES[1] * 1e-9
    result["idle_low_frac"] = min(trough(time, wave, *idle) for wave in (line, line_bar)) / vdd

    # input charge over one rising edge each
    d_rise = D_EDGES[0] * 1e-9
    wen_rise = WEN_EDGES[1] * 1e-9
    result["d_cap_ff"] = integral(time, waves["i(vdsense)"], d_rise - 0.1e-9, d_rise + 1.5e-9) / vdd * 1e15
    result["wen_cap_ff"] = integral(time, waves["i(vwsense)"], wen_rise - 0.1e-9, wen_rise + 1.5e-9) / vdd / COLUMNS * 1e15
    return result


def main():
    corners = kit.corners()
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda name: measure(name, corners[name]), corners))

    table = io.StringIO()
    writer = csv.DictWriter(table, list(results[0]), lineterminator="\n")
    writer.writeheader()
    for result in results:
        writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in result.items()})
    OUT.write_text("# generated by sizing/wdrv.py\n" + table.getvalue())
    print(table.getvalue(), end="")

    failures = []
    for result in results:
        where = result["corner"]
        if result["corner"] == "ss_cold" and max(result["d_settle_ns"], result["wen_settle_ns"]) > 1.0:
            failures.append(f"{where}: bitlines settle later than 1 ns")
        if result["held_frac"] < 0.9:
            failures.append(f"{where}: cell did not keep the written value")
        if result["idle_low_frac"] < 0.9:
            failures.append(f"{where}: a bitline dropped with WEN low")
    print("\n".join(failures) or "all corners pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
