"""Trim sweep of one column with its control, delay line and decoders at one corner, and the table built from it."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import deck, measure, netlist, rig, stimulus, trim, waveform  # noqa: E402

# The read of 1 finds a row held at 1 from the start, and the read of 0 finds the row written in the first cycle.
# Each read has a write of the opposite value elsewhere in the column. Two cycles keep a code to about 7.5 ns.
READ_ONE, WRITTEN_ZERO, WRITTEN_ONE = 5, 9, 10
CYCLES = [{"write": (WRITTEN_ZERO, [0] * 16), "read": READ_ONE},
          {"write": (WRITTEN_ONE, [1] + [0] * 15), "read": WRITTEN_ZERO}]
# Every write flips its cell, and the unselected cells hold 0, which leaks most into the read of 1.
STORED = {row: 0 for row in range(16)} | {READ_ONE: 1, WRITTEN_ZERO: 1}
READ_ONE_CYCLE, READ_ZERO_CYCLE = 0, 1

# The logic settles from the initial conditions in 1 ns, as in the margin bench, since every code repeats it.
FIRST_EDGE_NS = 1.0

# SE has fallen by 3.5 ns after the edge at every corner, so every read is over by then; a run stops earlier, once
# one side of the column's latch has fallen in the read of 0.
READ_NS = 3.5
MAX_STEP_NS = 0.05
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FAILED = re.compile(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted|failed")


def edge(cycle):
    return stimulus.edge_time(cycle, FIRST_EDGE_NS)


def latch(kind):
    return [f"v({netlist.node('xcol', f'xsa.{name}', kind)})" for name in ("setb_b", "seta_b")]


def saved(kind):
    return ["v(clk)", "v(se)", "v(rbl)", "v(vref)", "v(q0)", "v(trim0)", "v(trim1)", "v(trim2)", *latch(kind)]


def control(vdd, kind):
    """The eight codes one after another in one ngspice process, each a transient of its own.

    A failed transient leaves no plot behind, since every plot is destroyed once written, so its raw file cannot
    hold the waveforms of the code before.
    """
    zero_read = edge(READ_ZERO_CYCLE)
    lines = [".control", "set num_threads=1",
             # the latch has reset from the read of 1 by 0.2 ns after the next edge
             *[f"stop when time > {(zero_read + 0.2) * 1e-9:.4e} when {side} < {0.25 * vdd:.4f}" for side in latch(kind)]]
    for code in trim.CODES:
        lines += [f"alter vsrc_trim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"tran 0.1n {zero_read + READ_NS:.3f}n 0 {MAX_STEP_NS}n uic", f"write code{code}.raw", "destroy all"]
    return lines + [".endc"]


def simulate(vdd):
    header, included, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    kind = netlist.column_kind(included)
    folder = Path(folder)
    for old in folder.glob("code*.raw"):
        old.unlink()
    deck = ["* trim bench", f".include {header}", f".include {included}", f".include {ROOT}/benches/supplies.spice",
            *rig.lines(CYCLES, STORED, 0, kind, first=FIRST_EDGE_NS), ".save " + " ".join(saved(kind)), *control(vdd, kind),
            ".end"]
    (folder / "trim.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode or FAILED.search(log):
        raise RuntimeError("ngspice failed: see trim.log")
    print(f"ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s of CPU for the eight codes")
    return folder, kind


def check_pins(table, code, vdd):
    """The TRIM pins must be at the run's code, or the raw file is not that code's."""
    for bit in range(3):
        pin = table[f"v(trim{bit})"]
        high = code >> bit & 1
        if (min(pin[len(pin) // 2:]) < 0.9 * vdd) if high else (max(pin[len(pin) // 2:]) > 0.1 * vdd):
            raise ValueError(f"TRIM{bit} is not at {high} in the run of code {code}")


def sweep(folder, kind, vdd):
    """Pass or fail and the read splits of every code.

    The read of 1 must switch Q within its cycle. The run ends with the read of 0, so that read is judged by the
    column's sense latch, which must have decided 0 when the run stops.
    """
    high, low = latch(kind)
    results, zero, one = {}, {}, {}
    for code in trim.CODES:
        table = waveform.read(folder / f"code{code}.raw")
        check_pins(table, code, vdd)
        errors, _ = measure.read_results(table, "v(clk)", vdd, [(READ_ONE_CYCLE, [1])], ["v(q0)"])
        results[code] = errors == 0 and measure.latch_decision(table[high], table[low], vdd) is False
        one[code] = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, edge(READ_ONE_CYCLE) * 1e-9,
                                           rig.SENSE_SHARE)
        zero[code] = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, edge(READ_ZERO_CYCLE) * 1e-9,
                                            rig.SENSE_SHARE)
    return results, zero, one


def bench():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    folder, kind = simulate(vdd)
    results, zero, one = sweep(folder, kind, vdd)
    steps = [zero[code + 1] - zero[code] for code in trim.CODES[:-1]]
    details = [f"passed_code{code} = {int(results[code])}" for code in trim.CODES]
    details += [f"split0_code{code}_mv = {zero[code] * 1e3:.1f}" for code in trim.CODES]
    details += [f"split1_code{code}_mv = {one[code] * 1e3:.1f}" for code in trim.CODES]

    try:
        fastest, chosen = trim.choose(results)
    except trim.TrimError as error:
        print("\n".join(details))
        print(f"trim failed at {corner}: {error}")
        return 1
    print(f"fastest_code = {fastest}")
    print(f"chosen_code = {chosen}")
    print(f"column_extracted = {int(kind == 'extracted')}")
    print(f"step_min_mv = {min(steps) * 1e3:.1f}")
    print(f"step_chosen_mv = {(zero[fastest] - zero[chosen]) * 1e3:.1f}")
    print("\n".join(details), flush=True)

    # the codes above are printed first, so that a run against an unreadable table can still rebuild it
    # a crossing of the ranges compares with the code of its process's locked corner
    committed = deck.corner_code(os.environ["SIGNOFF_PROCESS"])
    print(f"committed_code = {committed}")
    print(f"table_mismatch = {int(committed != chosen)}")
    return 0


def corner_codes(config, corner):
    """Fastest and chosen code of one corner, and whether the column was extracted, from a signoff run.

    The codes come from the bench's own log, since signoff shows no figures of a run that failed its table check.
    """
    out = ROOT / "build" / "trim" / corner
    shutil.rmtree(out, ignore_errors=True)
    # the bench's own python3 must be the project's
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    done = subprocess.run(["signoff", "sim", config, "trim", "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, env=os.environ | {"PATH": path})
    (out.parent / f"{corner}.log").write_text(done.stdout + done.stderr)
    logs = list(out.glob("spec/trim/*/command.log"))
    text = logs[0].read_text() if len(logs) == 1 else ""
    figures = re.findall(r"(?m)^(fastest_code|chosen_code|column_extracted) = (\d+)$", text)
    if sorted(name for name, _ in figures) != ["chosen_code", "column_extracted", "fastest_code"]:
        raise RuntimeError(f"the trim run at {corner} printed no codes: see build/trim/{corner}.log")
    figures = {name: int(value) for name, value in figures}
    return figures["fastest_code"], figures["chosen_code"], figures["column_extracted"] == 1


def table(config):
    """Rewrite the committed table from a run of every corner, two at a time."""
    (ROOT / "build" / "trim").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda corner: corner_codes(config, corner), CORNERS)))
    kinds = {"extracted" if extracted else "schematic" for *_, extracted in runs.values()}
    if len(kinds) != 1:
        raise RuntimeError("the corners ran on different netlists of the column")
    generator = f"benches/trim.py --table {config}, signoff sim of the trim bench at every corner, {kinds.pop()} column"
    trim.write_table({corner: (fastest, chosen) for corner, (fastest, chosen, _) in runs.items()}, generator)
    for corner, (fastest, chosen, _) in runs.items():
        print(f"{corner}: fastest {fastest}, chosen {chosen}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", metavar="CONFIG", help="run every corner through signoff and rewrite trim/codes.csv")
    arguments = parser.parse_args()
    if arguments.table:
        table(arguments.table)
    else:
        sys.exit(bench())
