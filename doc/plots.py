"""Datasheet curves from the values that signoff leaves in spec/values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import trim  # noqa: E402

GENERATOR = "doc/plots.py"
HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "configured": "extracted column", "layout": "extracted column"}

# In a configuration of kind models signoff names every netlist "schematic", also where the listed column has its
# layout. The project row column_wiring (at least 100 fF inside the simulated column) shows that a corner's macro
# benches ran the extracted column, so their figures are labelled as such.
WIRING_ROW = "column_wiring"
WIRING_MIN_FF = 100
ACCESS_LIMIT_NS = 3.5
MARGIN_LIMIT_MV = 60
SIZE_IN = (6, 4)
DPI = 100

# row families: (row name, unit) by key
ACCESS = {code: (f"model_access_code{code}", "ns") for code in trim.CODES}
MARGIN = {code: (f"model_margin0_code{code}", "mV") for code in trim.CODES}
STANDBY = {"off": ("model_standby_off", "pA"), "on": ("model_standby_on", "pA")}
CHOSEN = {"chosen": ("access", "ns")}


class PlotError(ValueError):
    """A values file or a limits file from which a curve cannot be drawn."""


def corners(path):
    """Temperature of every corner, in the limits file's order."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    found = {}
    for corner in limits.get("corner", []):
        name, temp = corner.get("name"), corner.get("temp")
        if not isinstance(name, str) or isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise PlotError(f"{path}: a corner without a name or a temperature")
        found[name] = float(temp)
    if not found:
        raise PlotError(f"{path}: no corner")
    return found


def read_values(path, known):
    """The datasheet's figures from values.csv, as {(row, corner): (value, unit, source)}.

    Rows that no curve uses are passed over, but every line must still have the five fields.
    """
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}: the header must be {','.join(HEADER)}")

    wanted = {row: unit for family in (ACCESS, MARGIN, STANDBY, CHOSEN) for row, unit in family.values()}
    prefixes = ("model_access_code", "model_margin0_code", "model_standby_")
    figures, wiring = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise PlotError(f"{path} line {number}: {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = line
        if row == WIRING_ROW and where in known:
            try:
                wiring[where] = float(text)
            except ValueError:
                raise PlotError(f"{path} line {number}: {row} at {where} is {text!r}, not a number") from None
            continue
        if row not in wanted:
            if row.startswith(prefixes):
                raise PlotError(f"{path} line {number}: unknown row {row}")
            continue
        if where not in known:
            raise PlotError(f"{path} line {number}: {row} at {where!r}, which is not a corner")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number}: {row} at {where} is {text!r}, not a number")
        if unit != wanted[row]:
            raise PlotError(f"{path} line {number}: {row} is in {unit!r}, not {wanted[row]}")
        if netlist not in SOURCES:
            raise PlotError(f"{path} line {number}: netlist {netlist!r} is none of {', '.join(SOURCES)}")
        if (row, where) in figures:
            raise PlotError(f"{path} line {number}: {row} at {where} appears twice")
        figures[row, where] = value, unit, SOURCES[netlist]
    for key, (value, unit, source) in figures.items():
        if source == "schematic" and wiring.get(key[1], 0) >= WIRING_MIN_FF:
            figures[key] = value, unit, "extracted column"
    return figures


def series(figures, family, known, label, left_out, gaps=False):
    """{corner: {key: value}} of one row family, and the sources it came from.

    A corner with none of the family's rows is left out. A corner with some of them is a broken file, unless gaps
    allows it, where the model fails a code and its row holds fewer corners.
    """
    rows = {key: row for key, (row, _) in family.items()}
    if not any((row, corner) in figures for row in rows.values() for corner in known):
        raise PlotError(f"no {label} rows ({', '.join(rows.values())})")
    found, sources = {}, set()
    for corner in known:
        have = {key: figures[row, corner] for key, row in rows.items() if (row, corner) in figures}
        if not have:
            left_out.append(f"{label}: {corner} has no figure")
            continue
        if len(have) != len(rows) and not gaps:
            lacking = [row for key, row in rows.items() if key not in have]
            raise PlotError(f"{label}: {corner} lacks {', '.join(lacking)}")
        found[corner] = {key: value for key, (value, _, _) in have.items()}
        sources |= {source for _, _, source in have.values()}
    return found, sources


def save(figure, path, title, source):
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Source": source,
                                            "Software": f"generated by {GENERATOR}"})
    plt.close(figure)
    print(f"{path}: {title}, {source}, generated by {GENERATOR}")


def access_plot(access, chosen, codes, source):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner, values in access.items():
        shown = [code for code in trim.CODES if code in values]
        line, = axes.plot(shown, [values[code] for code in shown], marker="o", label=corner)
        if corner in chosen:
            axes.plot([codes[corner]], [chosen[corner]["chosen"]], marker="s", markersize=9, linestyle="none",
                      markerfacecolor="none", color=line.get_color())
    axes.plot([], [], marker="s", markersize=9, linestyle="none", markerfacecolor="none", color="gray",
              label="transistors")
    axes.axhline(ACCESS_LIMIT_NS, color="black", linestyle="--", linewidth=1)
    axes.text(0, ACCESS_LIMIT_NS, f" limit {ACCESS_LIMIT_NS} ns", va="bottom")
    axes.set_xlabel("TRIM code (0 slowest)")
    axes.set_ylabel("clock to Q (ns)")
    axes.set_title("Read access against TRIM code")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize="small", ncol=3, loc="lower left")
    return finish(figure, source)


def margin_plot(margin, source):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner, values in margin.items():
        axes.plot(list(trim.CODES), [values[code] for code in trim.CODES], marker="o", label=corner)
    axes.axhline(MARGIN_LIMIT_MV, color="black", linestyle="--", linewidth=1)
    axes.text(0, MARGIN_LIMIT_MV, f" limit {MARGIN_LIMIT_MV} mV (mean - 3 sigma)", va="bottom")
    axes.set_xlabel("TRIM code (0 slowest)")
    axes.set_ylabel("read-0 margin (mV)")
    axes.set_title("Read-0 margin on the nominal die against TRIM code")
    axes.legend(fontsize="small", ncol=2, loc="upper right")
    return finish(figure, source)


def standby_plot(standby, temps, source):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for key, marker, words in (("off", "o", "Ntail off"), ("on", "^", "Ntail held on")):
        points = [(corner, temps[corner], values[key]) for corner, values in standby[key].items()]
        if not points:
            continue
        axes.plot([temp for _, temp, _ in points], [value for _, _, value in points], marker=marker,
                  linestyle="none", label=words)

        # Corners share temperatures, so every second label at one temperature goes on the left.
        for index, (corner, temp, value) in enumerate(points):
            left = [other for _, other, _ in points[:index]].count(temp) % 2
            axes.annotate(corner, (temp, value), xytext=(-6 if left else 6, -3), textcoords="offset points",
                          ha="right" if left else "left", fontsize="small")
    axes.set_yscale("log")
    axes.set_xlim(min(temps.values()) - 25, max(temps.values()) + 25)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("read-port current of one column (pA)")
    axes.set_title("Standby read-port leakage against temperature")
    axes.legend(fontsize="small")
    return finish(figure, source)


def finish(figure, source):
    figure.text(0.01, 0.01, f"Source: {source}", fontsize="x-small", color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def described(sources):
    return " and ".join(sorted(sources))


def plot(values, folder, limits, table):
    temps = corners(limits)
    figures = read_values(values, temps)
    left_out = []
    access, _ = series(figures, ACCESS, temps, "model access", left_out, gaps=True)
    margin, _ = series(figures, MARGIN, temps, "model read-0 margin", left_out)
    chosen, chosen_sources = series(figures, CHOSEN, temps, "access at the chosen code", left_out)
    standby = {}
    standby_sources = set()
    for key in STANDBY:
        standby[key], found = series(figures, {key: STANDBY[key]}, temps, f"model standby, Ntail {key}", left_out)
        standby_sources |= found
    for key, values_by_corner in standby.items():
        for corner, values in values_by_corner.items():
            if values[key] <= 0:
                raise PlotError(f"model standby, Ntail {key}: {corner} has {values[key]} pA, "
                                "which a log scale cannot show")

    try:
        codes = trim.read_table(table)
    except trim.TrimError as error:
        raise PlotError(str(error)) from None
    missing = [corner for corner in chosen if corner not in codes]
    if missing:
        raise PlotError(f"{table} holds no code for {', '.join(missing)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # access
    source = f"model (lines) and {described(chosen_sources)} at the committed code (squares)"
    figure = access_plot(access, chosen, codes, source)
    save(figure, folder / "access_by_code.png", "Read access against TRIM code", source)

    # margin
    source = "model, nominal die"
    figure = margin_plot(margin, source)
    save(figure, folder / "margin_by_code.png", "Read-0 margin against TRIM code", source)

    # standby
    source = f"model, with currents from the {described(standby_sources)}"
    figure = standby_plot(standby, temps, source)
    save(figure, folder / "standby_by_temperature.png", "Standby read-port leakage against temperature", source)

    for line in left_out:
        print(f"left out: {line}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=ROOT / "build/signoff/sawtail/spec/values.csv",
                        help="signoff's spec/values.csv")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--limits", default=ROOT / "signoff/sawtail.limits.toml", help="limits file with the corners")
    parser.add_argument("--codes", default=trim.TABLE, help="committed table of chosen codes")
    args = parser.parse_args(argv)
    try:
        plot(args.values, args.out, args.limits, args.codes)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
