"""The read column as signoff's netlist holds it: schematic or extracted, its net names and its wiring."""

import re
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _body(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    # join continuation lines
    return re.sub(r"\n\+", " ", match[0]).splitlines()


def column_kind(netlist):
    """'extracted' when the column is flat (drawn and extracted), 'schematic' when it instances its cells."""
    lines = _body(Path(netlist).read_text(), "sawtail_column")
    cells = [line for line in lines if line[:1].lower() == "x" and line.split()[-1].lower() == "sawtail_cell"]
    return "schematic" if cells else "extracted"


def node(instance, path, kind):
    """Name of an inner net of a column instance, e.g. node('xcol', 'xr5.q', kind)."""
    return f"{instance}.{path.replace('.', '_') if kind == 'extracted' else path}"


def _value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise ValueError(f"unreadable capacitance {word}")
    number, suffix = float(match[1]), match[2].lower()
    if suffix.startswith("meg"):
        return number * 1e6
    return number * UNITS.get(suffix[:1], 1.0) if suffix else number


def wiring_farads(netlist):
    """Sum of the plain capacitors inside the column's subcircuit."""
    total = 0.0
    for line in _body(Path(netlist).read_text(), "sawtail_column"):
        words = line.split()
        if words and words[0][:1].lower() == "c":
            value = next((word for word in words[3:] if "=" not in word), None)
            if value is None:
                raise ValueError(f"capacitor without a value: {line}")
            total += _value(value)
    return total
