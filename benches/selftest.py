"""March C- controller around the model in Icarus, with its reset test and the faults of the bench."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import trim  # noqa: E402

SOURCES = [ROOT / "benches" / "selftest_tb.sv", ROOT / "rtl" / "sawtail_bist.sv", ROOT / "model" / "sawtail.sv"]
PARAMS = ROOT / "model" / "params" / "tt.params"
FAILURE = re.compile(r"FAIL (\w+): (.+)")
SUMMARY = re.compile(r"selftest cases = (\d+) failures = (\d+)")


class BenchError(RuntimeError):
    """A bench that did not compile, did not run to its end, or printed what cannot be read."""


def parse(text):
    """The failure lines of a bench log, checked against the count in the bench's own summary."""
    failures, summaries = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            if not FAILURE.fullmatch(line):
                raise BenchError(f"unreadable failure line: {line!r}")
            failures.append(line)
        elif line.startswith("selftest"):
            match = SUMMARY.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable summary: {line!r}")
            summaries.append((int(match[1]), int(match[2])))
    if len(summaries) != 1:
        raise BenchError(f"the bench printed {len(summaries)} summaries, not one")
    cases, counted = summaries[0]
    if cases == 0:
        raise BenchError("the bench ran no case")
    if counted != len(failures):
        raise BenchError(f"the summary counts {counted} failures but {len(failures)} were printed")
    return cases, failures


def simulate(folder, params, code):
    """Compile and run the bench in folder; the log is kept there."""
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in [*SOURCES, params] if not path.is_file()]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")

    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", "selftest.vvp",
                               *map(str, SOURCES)], cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: see {folder / 'compile.log'}")

    ran = subprocess.run(["vvp", "-n", "selftest.vvp", f"+sawtail_params={params}", f"+trim={code}"], cwd=folder,
                         capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "selftest.log").write_text(log)
    if ran.returncode:
        raise BenchError(f"vvp exited with {ran.returncode}: see {folder / 'selftest.log'}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=Path(os.environ.get("SAWTAIL_PARAMS", PARAMS)),
                        help="model parameters (default: $SAWTAIL_PARAMS, else the committed tt file)")
    parser.add_argument("--code", type=int, help="TRIM code (default: the committed code of tt)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/selftest/run)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "selftest" / "run")
    try:
        code = trim.committed_code("tt") if arguments.code is None else arguments.code
        if code not in trim.CODES:
            raise BenchError(f"code {code} is not one of 0 to 7")
        cases, failures = parse(simulate(folder, arguments.params.resolve(), code))
    except (BenchError, trim.TrimError, OSError) as error:
        print(f"selftest bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cases = {cases}")
    print(f"failures = {len(failures)}")
    for line in failures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
