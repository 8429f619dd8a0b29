"""Production trim of one corner: the model's parameters from the block runs, then the March C- self-test on the model
at every code, and the committed table checked against the choice."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import blocks, deck, production, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

# The sense decks time SE with this code only to place the amplifier's decision runs around its offset. The fastest
# code keeps the trim free of the committed table that it builds.
FIT_CODE = 7


def bench():
    corner = blocks.Corner.from_environment()
    name = os.environ.get("SIGNOFF_CORNER", corner.process)
    params = corner.folder / "model.params"
    with ThreadPoolExecutor(max_workers=2) as pool:
        values, comments, *_ = blocks.parameters(corner, pool, FIT_CODE, edge=False)
    notes = [f"sawtail model parameters at {name}, from the block runs of benches/trim.py ({corner.kind} column)"]
    blocks.write_params(params, values, notes, comments)
    print(f"column_extracted = {int(corner.kind == 'extracted')}")

    try:
        results = production.sweep(production.build(corner.folder / "march"), params, corner.folder / "march")
        for code, result in results.items():
            print(f"passed_code{code} = {int(result.passed)}")
        fastest, chosen = trim.choose({code: result.passed for code, result in results.items()})
    except trim.TrimError as error:
        print(f"trim failed at {name}: {error}")
        return 1
    print(f"fastest_code = {fastest}")
    print(f"chosen_code = {chosen}", flush=True)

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
    generator = (f"benches/trim.py --table {config}, signoff sim of the trim bench (March C- on the model) at every "
                 f"corner, {kinds.pop()} column")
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
