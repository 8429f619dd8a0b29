"""Self-test controller through the kit's stock OpenROAD flow, then timed at slow and fast Liberty with 5% derate."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "sawtail_bist"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

SLACKS = re.compile(r"corner (\w+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
DRC_ENTRY = re.compile(r"(?m)^\s*violation type:")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNCONSTRAINED_NS = 1e3
STA_ERROR = re.compile(r"(?m)^(Error|Warning|\[ERROR|\[WARNING).*")


class FlowError(RuntimeError):
    """A flow or timing run that failed, or a report that is missing or cannot be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_metrics(text):
    """Router figures from the detailed-route metrics file."""
    try:
        metrics = json.loads(text)
        figures = {key: metrics[key] for key in ("detailedroute__route__drc_errors",
                                                 "detailedroute__antenna__violating__nets")}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is {value!r}, not a count")
    return figures


def violations(drc_report, route_log, metrics_text):
    """Routing DRC violations after detailed route plus antenna violations.

    The router's report, its log and its metrics must agree, so that an empty or truncated report never reads as
    clean.
    """
    metrics = route_metrics(metrics_text)
    drc = len(DRC_ENTRY.findall(drc_report))
    if drc != metrics["detailedroute__route__drc_errors"]:
        raise FlowError(f"the DRC report lists {drc} violations, the metrics "
                        f"{metrics['detailedroute__route__drc_errors']}")
    checks = ANTENNA_NETS.findall(route_log)
    if not checks:
        raise FlowError("the route log holds no antenna check")
    antenna = int(checks[-1])
    if antenna != metrics["detailedroute__antenna__violating__nets"]:
        raise FlowError(f"the antenna check found {antenna} nets, the metrics "
                        f"{metrics['detailedroute__antenna__violating__nets']}")
    return drc + antenna


def slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if error := STA_ERROR.search(text):
        raise FlowError(f"the timing run at {corner} printed: {error[0]}")
    found = [match for match in SLACKS.finditer(text) if match[1] == corner]
    if len(found) != 1:
        raise FlowError(f"the timing run at {corner} printed {len(found)} slack lines, not one")
    try:
        setup, hold = float(found[0][2]), float(found[0][3])
    except ValueError:
        raise FlowError(f"unreadable slack line: {found[0][0]!r}") from None
    # OpenSTA gives a huge or infinite slack where nothing is constrained.
    if not all(math.isfinite(slack) and abs(slack) < UNCONSTRAINED_NS for slack in (setup, hold)):
        raise FlowError(f"the timing run at {corner} found no constrained path: {found[0][0]!r}")
    return setup, hold


def worst(found):
    """Worst setup and worst hold slack over the corners, each from its own corner."""
    if not found:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in found.values()), min(hold for _, hold in found.values())


def run(command, log, **options):
    try:
        done = subprocess.run(command, capture_output=True, text=True, **options)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"{command[0]} exited with {done.returncode}: see {log}")
    return done.stdout + done.stderr


def make(folder, cores, *targets):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={cores}", *targets]


def liberty(folder, cores):
    """Slow and fast Liberty files, as the flow's configuration names them."""
    text = run(make(folder, cores, "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"), folder / "liberty.log")
    files = {}
    for corner in CORNERS:
        found = re.findall(rf"(?m)^{corner.upper()}_LIB_FILES: *(\S+) *$", text)
        if len(found) != 1 or not Path(found[0]).is_file():
            raise FlowError(f"the flow names no single {corner} Liberty file: see {folder / 'liberty.log'}")
        files[corner] = found[0]
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", 2)))
    arguments = parser.parse_args(argv)
    folder = (arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()
    started = time.monotonic()

    try:
        # a fresh run, so that no report of an earlier one is read
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(folder / part, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        run(make(folder, arguments.cores), folder / "flow.log")

        results = folder / "results" / PLATFORM / DESIGN / "base"
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        count = violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"),
                           read(logs / "5_2_route.json"))

        for needed in ("6_final.v", "6_final.spef"):
            if not (results / needed).is_file():
                raise FlowError(f"the flow wrote no {needed}")
        found = {}
        for corner, path in liberty(folder, arguments.cores).items():
            environment = os.environ | {"SAWTAIL_CORNER": corner, "SAWTAIL_LIB": path,
                                        "SAWTAIL_NETLIST": str(results / "6_final.v"),
                                        "SAWTAIL_SPEF": str(results / "6_final.spef"),
                                        "SAWTAIL_SDC": str(FLOW / "sawtail_bist.sdc")}
            log = folder / f"sta_{corner}.log"
            found[corner] = slacks(run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log,
                                       env=environment, cwd=folder), corner)
        setup, hold = worst(found)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    for corner, (corner_setup, corner_hold) in found.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"the flow and timing took {time.monotonic() - started:.0f} s, {used.ru_utime + used.ru_stime:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
