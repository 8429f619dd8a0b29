"""Shortest bench of each block at the crossings of the ranges that the locked corners leave out.

Usage: python3 -m sawtail.crossings [--bench NAME ...] [--crossing NAME ...], from the project's root (make crossings).
"""

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from sawtail import deck, netlist

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
SCRATCH = FOLDER / "config"
RUNS = FOLDER / "runs"
LOGS = FOLDER / "logs"
RESULTS = FOLDER / "results.md"
GENERATOR = "sawtail/crossings.py"

# A whole-macro run holds about 3.5 GB and the machine is shared, so two runs at a time by default, one core each
# (--jobs sets another count).
PARALLEL = 2


class CrossingError(RuntimeError):
    """A configuration or a run from which no result can be taken."""


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    stress: str

    def corner(self):
        entry = {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}
        return entry | ({"res": self.res, "cap": self.cap} if self.res != "typ" else {})

    def conditions(self):
        passives = "" if self.res == "typ" else f", res and cap {self.res}"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C{passives}"


# The first three keep the passives of the locked corner with the same process.
CROSSINGS = [
    Crossing("ss_hot", "ss", 1.62, 85, "high", "high", "slow transistors, hot, lowest supply"),
    Crossing("ff_cold", "ff", 1.98, -40, "low", "low", "hold races and the fastest ramp"),
    Crossing("ff_hot_low", "ff", 1.62, 85, "low", "low", "fast and hot at the lowest supply"),
    Crossing("ss_cold_rc_low", "ss", 1.62, -40, "low", "low", "slow read current against a small ramp capacitor"),
    Crossing("ff_hot_rc_high", "ff", 1.98, 85, "high", "high", "fast read current against a large ramp capacitor"),
]


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    config: str
    block: str
    shown: tuple
    samples: int = 0
    crossings: tuple = ()


BENCHES = [
    Bench("pattern", "signoff/sawtail.toml", "whole macro on transistors",
          ("errors", "access_ns", "stray_wordline_v", "column_extracted")),
    Bench("leakage", "signoff/sawtail.toml", "column in standby", ("ratio", "standby_pa", "column_extracted")),
    Bench("margin", "signoff/sawtail.toml", "sense amplifier and column on the real bitline, nominal die",
          ("margin0_mv", "margin1_mv", "offset_mv")),
    # The ramp's capacitor is a MIM and the bitline's is wire and junction, so the margin rows are judged over their
    # mismatch samples where the passives move against the transistors.
    Bench("margin", "signoff/sawtail.toml", "sense amplifier and column on the real bitline, mismatch samples",
          ("margin0_mv", "margin1_mv", "offset_mv"), 20, ("ss_cold_rc_low", "ff_hot_rc_high")),
    Bench("column", "signoff/sawtail_column.toml", "drawn column alone", ("errors", "split_0_mv", "split_1_mv")),
    Bench("trim", "signoff/sawtail.toml", "delay line over its codes",
          ("fastest_code", "chosen_code", "committed_code", "column_extracted")),
]


# configurations

@dataclasses.dataclass
class Configuration:
    path: str
    own: dict
    limits_path: str
    limits: dict

    @property
    def rows(self):
        return self.limits.get("spec", []) + self.own.get("spec", [])

    @property
    def benches(self):
        return {entry["name"]: entry for entry in self.own.get("bench", [])}

    @property
    def corners(self):
        return self.limits.get("corner", [])


def _toml(path):
    try:
        return tomllib.loads((ROOT / path).read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path}: {error}") from None


def load(path):
    own = _toml(path)
    include = own.get("include")
    if not isinstance(include, str) or not include.endswith(".limits.toml") or "$" in include:
        raise CrossingError(f"{path} must include exactly one limits file, named plainly")
    return Configuration(path, own, include, _toml(include))


def locked_base(crossing, configuration):
    """The locked corner that --at can move to the crossing, or None.

    signoff sim --at sets vdd and temp only. A res or cap given there becomes a mere .param and leaves the
    corner's model sections as they were, so a change of passives needs a corner of its own.
    """
    same = [corner for corner in configuration.corners
            if corner["process"] == crossing.process
            and corner.get("res", "typ") == crossing.res and corner.get("cap", "typ") == crossing.cap]
    return same[0] if len(same) == 1 else None


# scratch configurations

def _key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name)


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{_key(key)} = {_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML for {value!r}")


def _tables(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def toml_text(data, heading=""):
    """TOML for a configuration; tables nested in tables are written inline."""
    lines = [heading] if heading else []
    plain = {key: value for key, value in data.items() if not isinstance(value, dict) and not _tables(value)}
    lines += [f"{_key(key)} = {_value(value)}" for key, value in plain.items()]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{_key(key)}]", *(f"{_key(name)} = {_value(item)}" for name, item in value.items())]
        elif _tables(value):
            for table in value:
                lines += ["", f"[[{_key(key)}]]", *(f"{_key(name)} = {_value(item)}" for name, item in table.items())]
    text = "\n".join(lines) + "\n"
    if tomllib.loads(text) != data:
        raise CrossingError("the scratch TOML does not read back as written")
    return text


def held_at(row, crossing, corners):
    """Whether a row is held at a crossing: a row that names locked corners is held where one of them has the
    crossing's process (the margin bench's reads at 50 and 55% duty run at the slow process alone)."""
    if "corners" not in row:
        return True
    return crossing.process in {corner["process"] for corner in corners if corner["name"] in row["corners"]}


def crossing_rows(rows, crossings, corners):
    """The rows, each held at its crossing corners, so that signoff judges them there as at a locked corner."""
    reason = "a crossing of the ranges, run outside CI"
    held = []
    for row in rows:
        names = [crossing.name for crossing in crossings if held_at(row, crossing, corners)]
        if names:
            held.append(row | {"corners": names, "reason": reason})
    return held


def scratch(configuration, crossings):
    """A scratch configuration with the crossings as corners, each row held at those of its process, and the project's benches and
    cells. Faults and goals are left out."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    stem = Path(configuration.path).stem
    limits_path = SCRATCH / f"{stem}.limits.toml"
    config_path = SCRATCH / f"{stem}.toml"
    corners = [crossing.corner() for crossing in crossings]
    note = ""
    if configuration.limits.get("kind") == "analog":
        corners = [corner for corner in configuration.corners if corner["process"] == "tt"] + corners
        note = "\n# Kind analog needs a typical corner, so tt stands here too; no crossing runs it."
    limits = {key: value for key, value in configuration.limits.items() if key not in ("corner", "spec", "goals")}
    limits["corner"] = corners
    if configuration.limits.get("spec"):
        limits["spec"] = crossing_rows(configuration.limits["spec"], crossings, configuration.corners)
    own = {"include": str(limits_path.relative_to(ROOT))}
    own |= {key: value for key, value in configuration.own.items() if key not in ("include", "spec", "fault")}
    if configuration.own.get("spec"):
        own["spec"] = crossing_rows(configuration.own["spec"], crossings, configuration.corners)
    generated = (f"# Generated by {GENERATOR} from {{}}: crossing corners, each row held at those that share a "
                 "process with its own corners. Scratch, never committed.")
    limits_path.write_text(toml_text(limits, generated.format(configuration.limits_path) + note))
    config_path.write_text(toml_text(own, generated.format(configuration.path)))
    return str(config_path.relative_to(ROOT))


def validate(path, environment):
    done = subprocess.run(["signoff", "validate", path], cwd=ROOT, capture_output=True, text=True, env=environment)
    if done.returncode:
        raise CrossingError(f"signoff validate {path}: {(done.stdout + done.stderr).strip()}")


# runs

@dataclasses.dataclass
class Run:
    bench: Bench
    crossing: Crossing
    config: str = ""
    corner: str = ""
    at: tuple = ()
    skipped: str = ""
    returncode: int = None
    wall: float = 0.0
    cpu: float = 0.0
    started: float = 0.0
    output: str = ""

    @property
    def label(self):
        return f"{self.bench.name}-{self.crossing.name}" + ("-samples" if self.bench.samples else "")

    @property
    def out(self):
        return RUNS / self.label

    @property
    def log(self):
        return LOGS / f"{self.label}.log"

    @property
    def arguments(self):
        words = ["signoff", "sim", self.config, self.bench.name, "--corner", self.corner, "--samples",
                 str(self.bench.samples), "-j", "1", "--out", str(self.out.relative_to(ROOT))]
        for name, value in self.at:
            words += ["--at", f"{name}={value:g}"]
        return words


def plan(benches, crossings, configurations, chosen_benches, chosen_crossings, environment):
    """One run for each bench and crossing, on the project's configuration or on a scratch one."""
    runs = []
    for name, configuration in configurations.items():
        moved = {crossing.name: locked_base(crossing, configuration) for crossing in crossings}
        apart = [crossing for crossing in crossings if moved[crossing.name] is None]
        scratch_path = scratch(configuration, apart) if apart else ""
        if scratch_path:
            validate(scratch_path, environment)
        for bench in (bench for bench in benches if bench.config == name):
            for crossing in crossings:
                if bench.crossings and crossing.name not in bench.crossings:
                    continue
                run = Run(bench, crossing)
                base = moved[crossing.name]
                if base:
                    run.config, run.corner = name, base["name"]
                    run.at = tuple((key, getattr(crossing, key)) for key in ("vdd", "temp")
                                   if not math.isclose(base[key], getattr(crossing, key)))
                else:
                    run.config, run.corner = scratch_path, crossing.name
                if bench.name not in configuration.benches:
                    run.skipped = f"{name} has no bench {bench.name}"
                elif bench.name not in chosen_benches or crossing.name not in chosen_crossings:
                    run.skipped = "left out of this invocation"
                runs.append(run)
    return runs


def execute(run, environment):
    """Run signoff sim and keep its output, wall time and CPU time with every child's."""
    LOGS.mkdir(parents=True, exist_ok=True)
    run.started = time.time()
    started = time.monotonic()
    with open(run.log, "w") as stream:
        process = subprocess.Popen(run.arguments, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = run.returncode = os.waitstatus_to_exitcode(status)
    run.wall = time.monotonic() - started
    run.cpu = usage.ru_utime + usage.ru_stime
    run.output = run.log.read_text()
    return run


# results

def _show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the lines 'name = value' that signoff reads from a bench's log
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")


def log_figures(text):
    """{name in lower case: [values]} of a bench's log; nan where a value is no number."""
    found = {}
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        if match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def summary(output, bench, corner):
    """What signoff sim said of the run: its summary line, and each row's status word."""
    lines = [line for line in output.splitlines() if re.match(rf"{re.escape(bench)} {re.escape(corner)}(?: \S+)*: ",
                                                               line)]
    if len(lines) != 1:
        raise CrossingError(f"signoff printed {len(lines)} result lines for {bench} at {corner}")
    text = lines[0].split(": ", 1)[1]
    rows = {name: (status, detail) for name, status, detail in re.findall(r"(?m)^row (\S+), (.+?): (.*)$", output)}
    return text, rows


def summary_figures(text):
    """The figures of signoff's summary line, or None when the line reports a fault."""
    text = re.sub(r" and \d+ more$", "", text)
    items = text.split(", ")
    if not all(re.fullmatch(r"\w+=\S+", item) for item in items):
        return None
    return dict(item.split("=", 1) for item in items)


SAMPLED = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")


def sample_figures(text):
    """Each figure's range and sigma over the samples, from signoff's summary line of a mismatch run, or None."""
    text = re.sub(r" and \d+ more$", "", text)
    found = {}
    for item in text.split(", "):
        match = SAMPLED.fullmatch(item)
        if not match:
            plain = re.fullmatch(rf"(\w+)=({NUMBER})", item)
            if not plain:
                return None
            found[plain[1].lower()] = plain[2]
        else:
            found[match[1].lower()] = f"{match[2]} to {match[3]}, sigma {match[4]}"
    return found


def assess_samples(run, rows):
    """A run over mismatch samples: its figures from signoff's summary line, every row judged by signoff."""
    try:
        text, told = summary(run.output, run.bench.name, f"{run.corner} mismatch")
        figures = sample_figures(text)
        if figures is None:
            raise CrossingError(text)
        netlists = sorted((run.out / "spec" / run.bench.name).glob("*/cells.spice"))
        if len(netlists) != run.bench.samples:
            raise CrossingError(f"{len(netlists)} sample folders under {_show(run.out)}, not {run.bench.samples}")
        column = netlist.column_kind(netlists[0])
    except (CrossingError, OSError, ValueError) as error:
        return Outcome(run, "run failed", problems=[str(error)])
    outcome = Outcome(run, "met", figures, column=column)
    outcome.shown = list(dict.fromkeys([*run.bench.shown, *(row["figure"].split(".", 1)[1].lower() for row in rows)]))
    outcome.problems = [f"{name} not printed" for name in outcome.shown if name not in figures]
    if column != "extracted":
        outcome.problems.append("the column was simulated from its schematic")
    found = re.search(r"(?m)^Not a sign-off\. (.*?); runs in ", run.output)
    outcome.netlists = found[1] if found else ""
    if not found:
        outcome.problems.append("signoff did not say which netlists ran")
    outcome.verdicts = [verdict(row, told) for row in rows]
    if outcome.problems or not all(verdict.met or verdict.stretch for verdict in outcome.verdicts):
        outcome.status = "FAILED"
    return outcome


def run_figures(run):
    """Every figure of the run from its own log, for the table, and the run's folder."""
    text, _ = summary(run.output, run.bench.name, run.corner)
    shown = summary_figures(text)
    if shown is None:
        raise CrossingError(text)
    folders = [path for path in (run.out / "spec" / run.bench.name).glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise CrossingError(f"{len(folders)} run folders under {_show(run.out)}/spec/{run.bench.name}")
    logs = [folders[0] / name for name in ("command.log", "run.log") if (folders[0] / name).exists()]
    if len(logs) != 1:
        raise CrossingError(f"no single bench log in {_show(folders[0])}")
    return log_figures(logs[0].read_text(errors="replace")), folders[0]


@dataclasses.dataclass
class Verdict:
    name: str
    text: str
    met: bool
    stretch: bool = False
    judged: bool = True


def verdict(row, told):
    """signoff's own word on a row in this run; a row that it did not judge fails.

    A row held over mismatch samples gets no verdict from a run of the nominal die, so there such a row is shown
    as not judged, beside its figures, and fails nothing.
    """
    stretch = bool(row.get("stretch"))
    if row["name"] not in told and row.get("samples"):
        return Verdict(row["name"], "not judged: the row holds over mismatch samples, and the crossing runs the "
                       "nominal die", False, stretch, judged=False)
    if row["name"] not in told:
        return Verdict(row["name"], "signoff printed no verdict", False, stretch)
    status, detail = told[row["name"]]
    return Verdict(row["name"], f"{detail} ({status})", status.startswith("met"), stretch)


@dataclasses.dataclass
class Outcome:
    run: Run
    status: str
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: list = dataclasses.field(default_factory=list)
    problems: list = dataclasses.field(default_factory=list)
    shown: list = dataclasses.field(default_factory=list)
    netlists: str = ""
    column: str = ""

    @property
    def met(self):
        return self.status == "met"


def assess(run, rows):
    if run.skipped:
        return Outcome(run, "not run", problems=[run.skipped])
    if run.bench.samples:
        return assess_samples(run, rows)
    try:
        figures, folder = run_figures(run)
        column = netlist.column_kind(folder / "cells.spice")
    except (CrossingError, OSError, ValueError) as error:
        failed = Outcome(run, "run failed", problems=[str(error)])
        netlists = list((run.out / "spec" / run.bench.name).glob("*/cells.spice"))
        try:
            failed.column = netlist.column_kind(netlists[0]) if len(netlists) == 1 else ""
        except (OSError, ValueError):
            failed.column = ""
        return failed
    outcome = Outcome(run, "met", figures, column=column)
    outcome.shown = list(dict.fromkeys([*run.bench.shown, *(row["figure"].split(".", 1)[1].lower() for row in rows)]))
    # whether the code of a die trimmed at the locked corner still passes here
    committed = figures.get("committed_code", [])
    if len(committed) == 1 and committed[0] in range(8):
        outcome.shown.append(f"passed_code{int(committed[0])}")
    found = re.search(r"(?m)^Not a sign-off\. (.*?); runs in ", run.output)
    outcome.netlists = found[1] if found else ""
    for name in outcome.shown:
        if not figures.get(name) or any(map(math.isnan, figures[name])):
            outcome.problems.append(f"{name} not printed")
    if column != "extracted" or figures.get("column_extracted", [1.0]) != [1.0]:
        outcome.problems.append("the column was simulated from its schematic")
    if not found:
        outcome.problems.append("signoff did not say which netlists ran")
    _, told = summary(run.output, run.bench.name, run.corner)
    outcome.verdicts = [verdict(row, told) for row in rows]
    if outcome.problems or not all(verdict.met or verdict.stretch or not verdict.judged
                                   for verdict in outcome.verdicts):
        outcome.status = "FAILED"
    return outcome


def rows_of(bench, configurations, crossing):
    configuration = configurations[bench.config]
    return [row for row in configuration.rows if row.get("figure", "").split(".")[0] == bench.name
            and held_at(row, crossing, configuration.corners)]


# report

def _minutes(seconds):
    return f"{seconds / 60:.1f}"


def _figure(values):
    if isinstance(values, str):
        return values
    return "none" if not values or any(map(math.isnan, values)) else \
        ", ".join(f"{value:.4g}" for value in dict.fromkeys(values))


def _cell(outcome):
    if outcome.status in ("not run", "run failed"):
        return "", "", f"**{outcome.status.upper()}**: " + "; ".join(outcome.problems).replace("|", r"\|")
    figures = "<br>".join(f"{name} = {_figure(outcome.figures.get(name))}" for name in outcome.shown)
    rows = []
    for verdict in outcome.verdicts:
        if verdict.met or not verdict.judged:
            rows.append(f"{verdict.name}: {verdict.text}")
        elif verdict.stretch:
            rows.append(f"{verdict.name}: {verdict.text}, stretch")
        else:
            rows.append(f"**{verdict.name}: {verdict.text}**")
    rows += [f"**{problem}**" for problem in outcome.problems]
    result = "met" if outcome.met else "**FAILED**"
    return figures, "<br>".join(rows).replace("|", r"\|"), result


def _locked(process):
    return ", ".join(corner["name"] for corner in load("signoff/sawtail.toml").corners if corner["process"] == process)


# folders whose files a run reads
SIMULATED = ("benches", "layout", "sawtail", "signoff", "spice", "trim")


def tree():
    """The commit, the uncommitted changes and the layouts that the runs simulate."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise CrossingError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout

    def stamp(path):
        return (str(path.relative_to(ROOT)), path.stat().st_mtime_ns, path.stat().st_size) if path.exists() else \
            (str(path.relative_to(ROOT)), None, None)

    changes = [line[3:].split(" -> ")[-1] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()]
    read = tuple(stamp(ROOT / path) for path in changes if path.split("/")[0] in SIMULATED)
    layouts = tuple(map(stamp, sorted((ROOT / "build" / "gds").glob("*.gds"))))
    return git("rev-parse", "--short", "HEAD").strip(), read, layouts


def _clock(stamp):
    return time.strftime("%H:%M:%S", time.localtime(stamp / 1e9)) if stamp else "deleted"


def changed(before, after):
    """What moved between two states of tree(): the commit, and each file with its new time."""
    words = [f"HEAD moved from {before[0]} to {after[0]}"] if before[0] != after[0] else []
    old = {path: stamp for path, stamp, _ in before[1] + before[2]}
    new = {path: stamp for path, stamp, _ in after[1] + after[2]}
    for path in sorted(set(old) | set(new)):
        if path not in new:
            words.append(f"{path} committed or restored")
        elif old.get(path) != new[path]:
            words.append(f"{path} written at {_clock(new[path])}")
    return words


def report(outcomes, crossings, wall, cpu, before, after):
    commit, changes, _ = before
    state = f"The runs simulate commit {commit}" + (
        f" with uncommitted changes in {', '.join(path for path, *_ in changes)}." if changes
        else ", with no uncommitted changes to the files that they read.")
    if after != before:
        state += " **The tree or a layout in build/gds changed while the runs went on, so they do not all " \
                 f"simulate one design** ({'; '.join(changed(before, after))}). The runs table gives the time " \
                 "at which each run started."
    lines = ["# Crossings of the operating ranges", "", state, "",
             f"Generated by {GENERATOR} (make crossings). Every run is `signoff sim` on one core. Most run the "
             "nominal die (`--samples 0`), where a row held over mismatch samples gets no verdict and is shown as not "
             "judged beside the nominal die's figures; the margin bench also runs its 20 samples at the two "
             "crossings of the passives, where signoff judges those rows. Scratch configurations hold each row at the crossings of its corners' processes "
             "corners. Each run takes the committed code of the locked corner with the same process. "
             "Each row's verdict is the one that `signoff sim` printed for the run.", "",
             "| Crossing | Conditions | Stress | Code | Run as |", "|---|---|---|---|---|"]
    for crossing in crossings:
        runs = {outcome.run.config: outcome.run for outcome in outcomes if outcome.run.crossing == crossing}
        how = "; ".join(f"{run.config} --corner {run.corner}" + "".join(f" --at {key}={value:g}" for key, value in run.at)
                        for run in runs.values())
        try:
            code = f"{deck.corner_code(crossing.process)}, as {_locked(crossing.process)}"
        except (ValueError, OSError) as error:
            code = f"**none**: {error}"
        lines.append(f"| {crossing.name} | {crossing.conditions()} | {crossing.stress} | {code} | {how} |")

    lines += ["", "| Bench | Block | Crossing | Figures | Rows | Result |", "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        figures, rows, result = _cell(outcome)
        run = outcome.run
        lines.append(f"| {run.bench.name} | {run.bench.block} | {run.crossing.name} | {figures} | {rows} | {result} |")

    lines += ["", "| Run | Started | Column | Other netlists, as signoff gives them | Wall, min | CPU, min |",
              "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        run = outcome.run
        if run.skipped:
            continue
        place = f"{run.out.relative_to(ROOT)}, log {run.log.relative_to(ROOT)}"
        lines.append(f"| {place} | {_clock(run.started * 1e9)} | {outcome.column or 'unknown'} | "
                     f"{outcome.netlists or 'unknown'} | "
                     f"{_minutes(run.wall)} | {_minutes(run.cpu)} |")

    met = sum(outcome.met for outcome in outcomes)
    lines += ["", f"{met} of {len(outcomes)} bench runs met everything. The whole took {_minutes(wall)} minutes "
              f"of wall time and {_minutes(cpu)} CPU-minutes."]
    RESULTS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES])
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="runs at a time, one core each")
    options = parser.parse_args()
    started, own_cpu = time.monotonic(), time.process_time()
    before = tree()

    # the project's venv first, so that signoff's benches run its python3
    environment = os.environ | {"PATH": f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"}
    configurations = {name: load(name) for name in dict.fromkeys(bench.config for bench in BENCHES)}
    runs = plan(BENCHES, CROSSINGS, configurations, options.bench or [bench.name for bench in BENCHES],
                options.crossing or [crossing.name for crossing in CROSSINGS], environment)

    # longest benches first, so that the workers end together
    order = {bench.name: index for index, bench in enumerate(BENCHES)}
    waiting = sorted((run for run in runs if not run.skipped), key=lambda run: order[run.bench.name])
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        for done in as_completed([pool.submit(execute, run, environment) for run in waiting]):
            run = done.result()
            print(f"{run.label}: {_minutes(run.wall)} min, exit {run.returncode}", flush=True)

    outcomes = []
    for run in runs:
        outcomes.append(assess(run, rows_of(run.bench, configurations, run.crossing)))
    wall = time.monotonic() - started
    cpu = sum(run.cpu for run in runs) + time.process_time() - own_cpu
    after = tree()
    report(outcomes, CROSSINGS, wall, cpu, before, after)

    for outcome in outcomes:
        if not outcome.met:
            print(f"{outcome.run.label}: {outcome.status}: " + "; ".join(
                outcome.problems + [f"{verdict.name} {verdict.text}" for verdict in outcome.verdicts
                                    if not verdict.met and not verdict.stretch]))
    print(f"{sum(outcome.met for outcome in outcomes)} of {len(outcomes)} bench runs met everything; "
          f"{_minutes(wall)} min wall, {_minutes(cpu)} CPU-min; see {RESULTS.relative_to(ROOT)}")
    if after != before:
        print("the tree or a layout changed during the runs")
    return 0 if all(outcome.met for outcome in outcomes) and after == before else 1


if __name__ == "__main__":
    sys.exit(main())
