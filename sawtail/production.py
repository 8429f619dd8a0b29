"""Production trim of one corner: the March C- self-test on the model at every code."""

import argparse
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from sawtail.trim import CODES, TrimError, choose

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sawtail.sv", ROOT / "rtl" / "sawtail_bist.sv", ROOT / "benches" / "march_tb.sv"]
TOP = "march_tb"
PROGRAM = "march.vvp"

# A run simulates under a microsecond, so this only catches a hung vvp.
TIMEOUT_S = 120

RESULT = re.compile(r"march code=(?P<code>[0-7]) pass=(?P<passed>[01]) fail_addr=(?P<fail_addr>1[0-5]|[0-9]) "
                    r"cycles=(?P<cycles>[1-9][0-9]*)")


class Result(NamedTuple):
    code: int
    passed: bool
    fail_addr: int
    cycles: int


def _run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except OSError as error:
        raise TrimError(f"cannot run {command[0]} in {folder}: {error.strerror}") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"{what} did not finish within {TIMEOUT_S} s") from None
    if done.returncode:
        raise TrimError(f"{what} exited with {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return done.stdout


def build(folder, sources=None):
    """Compile the March top once into folder and return the program's path."""
    sources = [Path(path).resolve() for path in sources or SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise TrimError(f"missing source {', '.join(missing)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    program.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", TOP, "-o", str(program), *map(str, sources)], folder,
         "iverilog")
    return program


def parse(text, code):
    """The result of one run at code, from everything that vvp printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip().split(" ", 1)[0] == "march"]
    if len(lines) != 1:
        raise TrimError(f"code {code}: {len(lines)} result lines in the output, not one")
    found = RESULT.fullmatch(lines[0])
    if not found:
        raise TrimError(f"code {code}: unreadable result line {lines[0]!r}")
    if int(found["code"]) != code:
        raise TrimError(f"code {code}: the result line is for code {found['code']}")
    return Result(code, found["passed"] == "1", int(found["fail_addr"]), int(found["cycles"]))


def run(program, params, code, folder):
    params = Path(params).resolve()
    if not params.is_file():
        raise TrimError(f"missing parameter file {params}")
    if not Path(program).is_file():
        raise TrimError(f"missing program {program}")
    text = _run(["vvp", "-n", str(program), f"+sawtail_params={params}", f"+trim={code}"], folder,
                f"vvp at code {code}")
    return parse(text, code)


def sweep(program, params, folder, order=CODES):
    """Result of every code, run in the given order, as a dict by code."""
    return {code: run(program, params, code, folder) for code in order}


def production(params, folder, order=CODES):
    """Fastest passing code, chosen code and every code's result, for one corner's parameter file."""
    results = sweep(build(folder), params, folder, order)
    fastest, chosen = choose({code: result.passed for code, result in results.items()})
    return fastest, chosen, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file of the corner")
    parser.add_argument("--work", default="build/production", help="folder for the compiled model and its runs")
    args = parser.parse_args(argv)

    try:
        results = sweep(build(args.work), args.params, args.work)
        for code, result in results.items():
            print(f"passed_code{code} = {int(result.passed)}")
        fastest, chosen = choose({code: result.passed for code, result in results.items()})
    except TrimError as error:
        print(f"production trim: {error}", file=sys.stderr)
        return 1
    print(f"fastest_code = {fastest}")
    print(f"chosen_code = {chosen}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
