"""Macro benches run as decks at their corner's committed sense-enable code.

Usage: python3 -m sawtail.deck pattern|pattern55|power|leakage [--max-step-ps N], in a signoff run.
The deck in benches/ gives the title, the bench's own circuit and its control block; the cycles, initial conditions
and TRIM pins are written here, since the code depends on the corner and the inner net names on whether the column
is drawn.
"""

import argparse
import os
import re
import subprocess
import tomllib
from pathlib import Path

from sawtail import netlist, post, stimulus, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PATTERN_DUTY = {"pattern": 0.45, "pattern55": 0.55}
FAILED = re.compile(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted|failed")
FIGURE = re.compile(r"(?m)^\s*(average_mw)\s*=\s*([-+0-9.eE]+)")


def corner_code(process):
    """Committed code of the locked corner with this process.

    Every locked corner has a process of its own, so a run at a crossing of the ranges (ss at 85 C, say) takes the
    code of its process's locked corner, as a die trimmed once would.
    """
    limits = tomllib.loads((ROOT / "signoff" / "sawtail.limits.toml").read_text())
    names = [corner["name"] for corner in limits["corner"] if corner["process"] == process]
    if len(names) != 1:
        raise ValueError(f"{len(names)} locked corners have process {process}")
    return trim.committed_code(names[0])


def macro_lines(bench, kind, max_step_ns):
    if bench == "power":
        lines = stimulus.stimulus(stimulus.power_cycles(), 0.45, "power", kind, max_step_ns)
        return lines + [".param power_from={:.3f}n power_to={:.3f}n".format(*stimulus.power_window())]
    return stimulus.stimulus(stimulus.bench_cycles(bench), PATTERN_DUTY[bench], bench, kind, max_step_ns)


def leakage_lines(kind):
    """Every cell of both columns stores 0, so every read-driver gate is high."""
    lines = []
    for column in ("xstandby", "xheld"):
        for row in range(stimulus.ROWS):
            lines.append(f".ic v({netlist.node(column, f'xr{row}.q', kind)})=0 "
                         f"v({netlist.node(column, f'xr{row}.qb', kind)})={{vdd}}")
        lines.append(f".ic v({netlist.node(column, 'xsa.hold', kind)})=0 "
                     f"v({netlist.node(column, 'xsa.holdb', kind)})={{vdd}}")
    return lines + [f".save i(vstandby) i(vheld_on) v({netlist.node('xstandby', 'vvss', kind)})"]


def deck(bench, process, kind, header, included, max_step_ns):
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = [f".include {BENCHES / line.split()[1]}" if line.startswith(".include ") else line for line in body]
    generated = leakage_lines(kind) if bench == "leakage" else macro_lines(bench, kind, max_step_ns)
    top = [] if bench == "leakage" else [f".include {ROOT / 'spice' / 'sawtail.spice'}"]
    return [title, f".include {header}", f".include {included}", *top, f".include {BENCHES / 'supplies.spice'}",
            *stimulus.trim_pins(corner_code(process)), *generated, *body]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["pattern", "pattern55", "power", "leakage"])
    parser.add_argument("--max-step-ps", type=float)
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, included = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, process = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_PROCESS"]
    kind = netlist.column_kind(included)
    max_step_ns = options.max_step_ps / 1000 if options.max_step_ps else None

    name = f"{options.bench}.sp"
    (folder / name).write_text("\n".join(deck(options.bench, process, kind, header, included, max_step_ns)) + "\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{options.bench}.log").write_text(log)
    if done.returncode or FAILED.search(log):
        raise SystemExit(f"ngspice failed: see {options.bench}.log")

    print(f"column_extracted = {int(kind == 'extracted')}")
    print(f"column_wiring_ff = {netlist.wiring_farads(included) * 1e15:.3f}")
    if options.bench == "power":
        figures = FIGURE.findall(log)
        if len(figures) != 1:
            raise SystemExit("average_mw was not measured exactly once")
        print(f"average_mw = {float(figures[0][1]):.4f}")
    elif options.bench == "leakage":
        post.leakage(folder, vdd)
    else:
        post.pattern(folder, vdd, options.bench)


if __name__ == "__main__":
    main()
