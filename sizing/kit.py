"""Corner headers and ngspice runs for the sizing scripts."""

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sawtail.limits.toml"


def corners():
    """The locked corners, by name: process, vdd, temp, res and cap."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def _section(path, name):
    # Expanding the section into plain includes loads in under a second, where .lib takes about 12 s.
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False):
    """Model cards, temperature and vdd for one corner (a dict from corners())."""
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(_section(library, corner["process"] + ("_mm" if mismatch else "")))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return f"{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"


def run(deck, folder=None, title="sizing run"):
    """Run one deck (no title line) in batch mode and return its output; any ngspice error raises."""
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        (where / "run.sp").write_text(f"* {title}\n{deck}")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", text):
        raise RuntimeError("ngspice failed:\n" + "\n".join(text.splitlines()[-20:]))
    return text


def values(text):
    """{name: value} of every 'name = number' line."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b", text):
        found[name.lower()] = float(number)
    return found


def junctions(width, shared=False):
    """ad, as, pd and ps of one finger: 0.29 um of contacted diffusion, or 0.15 um where a stack shares it."""
    length = 0.15 if shared else 0.29
    area, perimeter = round(width * length, 4), round(2 * (width + length), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"
