"""Write, hold, read, precharge, footer and standby figures of the bit cell, alone and in its column."""

import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit
from sense import standard_cells

SPICE = kit.ROOT / "spice"
OUT = Path(__file__).resolve().parent / "tables" / "cell.csv"
ROWS = 16
PRECHARGE_WIDTHS = (0.42, 0.6, 0.84)
FOOTER_WIDTHS = (0.42, 1.0, 2.0)
PULL_UP_LENGTHS = (0.15, 0.25)
SWEEP_POINTS = 500
RETENTION_SUPPLIES = [round(0.02 + 0.01 * index, 2) for index in range(49)]

# half cells of the butterfly: the devices of each inverter, with the node each one drives
HALVES = {"left": ("q", "qb", ("pul", "pdl", "pgl")), "right": ("qb", "q", ("pur", "pdr", "pgr", "rd"))}


def edge(vdd, at, rise=True):
    """A 0.1 ns edge centred on `at` ns."""
    start, end = (0, vdd) if rise else (vdd, 0)
    return f"pwl 0 {start} {at - 0.05}n {start} {at + 0.05}n {end}"


def resized(text, device, width):
    line = rf"^(XM{device} \S+ \S+ \S+ \S+ \S+) w=\S+ (l=\S+) ad=\S+ as=\S+ pd=\S+ ps=\S+"
    text, count = re.subn(line, lambda match: f"{match[1]} w={width} {match[2]} {kit.junctions(width)}", text, flags=re.M)
    assert count == 1, device
    return text


def column_deck(corner, bits, sources, initial="", measures=(), stop="2n", step="1p", column=None):
    """A column with row r storing bits[r]; every port idles unless `sources` drives it."""
    vdd = corner["vdd"]
    state = " ".join(f"v(xcol.xr{row}.q)={vdd if bit else 0} v(xcol.xr{row}.qb)={0 if bit else vdd}"
                     for row, bit in enumerate(bits))
    drive = {f"rwl{row}": "0" for row in range(ROWS)} | {f"wwl{row}": "0" for row in range(ROWS)}
    drive |= {"wbl": "{vdd}", "wblb": "{vdd}", "pre_b": "{vdd}", "ntail_en": "0", "se": "0",
              "vref": "{vdd-0.2}", "vssr": "0"}
    drive |= sources
    ports = list(drive)[:2 * ROWS] + "wbl wblb pre_b ntail_en se vref q done rbl vssr vdd 0".split()
    return "\n".join([
        kit.header(corner),
        standard_cells(),
        f".include {SPICE / 'sawtail_cell.spice'}",
        f".include {SPICE / 'sawtail_sense.spice'}",
        column or (SPICE / "sawtail_column.spice").read_text(),
        "vvdd vdd 0 {vdd}",
        "xcol " + " ".join(ports) + " sawtail_column",
        *(f"v{name} {name} 0 {value}" for name, value in drive.items()),
        "cq q 0 20f",
        "cdone done 0 20f",
        f".ic {state} v(xcol.xsa.hold)=0 v(xcol.xsa.holdb)={vdd} {initial}",
        ".control", "set num_threads=1", f"tran {step} {stop}", *measures, ".endc", ".end"])


def cell_netlist(length):
    """The bit cell with both pull-ups at `length`."""
    text = (SPICE / "sawtail_cell.spice").read_text()
    text, count = re.subn(r"^(XMpu[lr] .*?) l=\S+", rf"\g<1> l={length}", text, flags=re.M)
    assert count == 2
    return text


def write(corner, length):
    vdd = corner["vdd"]
    deck = "\n".join([
        kit.header(corner),
        cell_netlist(length),
        "vvdd vdd 0 {vdd}",
        "xcell wwl 0 wbl wblb vdd 0 vdd 0 sawtail_cell",
        f".ic v(xcell.q)={vdd} v(xcell.qb)=0",
        "vwbl wbl 0 0",
        "vwblb wblb 0 {vdd}",
        f"vwwl wwl 0 {edge(vdd, 0.2)}",
        ".control", "set num_threads=1", "tran 1p 1n",
        "meas tran flip when v(xcell.q)=v(xcell.qb)",
        f"meas tran full when v(xcell.qb)={0.9 * vdd} rise=1",
        ".endc", ".end"])
    found = kit.values(kit.run(deck, title="cell write"))
    return {f"write_flip_ps_pull_up_{length}": (found["flip"] - 0.2e-9) * 1e12,
            f"write_90_ps_pull_up_{length}": (found["full"] - 0.2e-9) * 1e12}


def half_cells(length):
    """Both inverters of the cell with the loop cut: each is driven from node `in` and drives its own output.

    The write pass gates sit off with their bitlines at the supply, as in standby.
    """
    devices = {line.split()[0][2:]: line.split() for line in cell_netlist(length).splitlines()
               if line.startswith("XM")}
    lines = []
    for side, (output, driver, names) in HALVES.items():
        rename = {output: f"out_{side}", driver: "in", "WBL": "vdd", "WBLB": "vdd", "WWL": "0", "VDD": "vdd",
                  "VSS": "0", "RBL": "vdd", "RWL": "0", "VVSS": "0", "rn": "0"}
        for name in names:
            words = devices[name]
            nodes = [rename.get(node, node) for node in words[1:5]]
            lines.append(" ".join([f"XM{name}_{side}", *nodes, *words[5:]]))
    return lines


def noise_margin(inputs, left, right):
    """Hold noise margin of the butterfly, the smaller lobe's largest square (rotated-axes method)."""
    # right inverter: (q, qb) = (in, out); left inverter: (q, qb) = (out, in)
    root = math.sqrt(2)
    u_right, v_right = (inputs - right) / root, (inputs + right) / root
    u_left, v_left = (left - inputs) / root, (left + inputs) / root
    order = np.argsort(u_left)
    grid = np.linspace(max(u_right.min(), u_left.min()), min(u_right.max(), u_left.max()), 2000)
    gap = np.interp(grid, u_right, v_right) - np.interp(grid, u_left[order], v_left[order])

    # Lobes are taken either side of the crossing nearest the diagonal, each with its own sign only. A cell
    # whose loop gain is below one also leaves gaps of both signs there, and must score 0.
    crossings = np.flatnonzero(np.diff(np.sign(gap)) != 0)
    if not len(crossings):
        return 0.0
    middle = crossings[np.argmin(np.abs(grid[crossings]))]
    return max(0.0, min(gap[:middle + 1].max(), (-gap[middle + 1:]).max())) / root


def butterfly(corner, length, supplies):
    """Hold noise margin in volts at each supply, from one dc sweep of the cut cell per supply."""
    lines = [kit.header(corner), "vvdd vdd 0 {vdd}", "vin in 0 0", *half_cells(length),
             ".control", "set num_threads=1"]
    for index, supply in enumerate(supplies):
        lines += [f"alter vvdd dc = {supply}", f"dc vin 0 {supply} {supply / SWEEP_POINTS:.6g}",
                  f"wrdata sweep{index}.txt v(out_left) v(out_right)"]
    lines += [".endc", ".end"]
    margins = []
    with tempfile.TemporaryDirectory() as folder:
        kit.run("\n".join(lines), folder=folder, title="hold butterfly")
        for index in range(len(supplies)):
            table = np.loadtxt(Path(folder) / f"sweep{index}.txt")
            margins.append(noise_margin(table[:, 0], table[:, 1], table[:, 3]))
    return margins


def hold(corner, length):
    """Hold noise margin at the corner's supply, and the lowest supply at which both states are still held.

    A state counts as held while its lobe of the butterfly is at least 1 mV, and the retention supply is the
    lowest in 10 mV steps from which every higher supply holds both.
    """
    supplies = [supply for supply in RETENTION_SUPPLIES if supply < corner["vdd"]] + [corner["vdd"]]
    margins = butterfly(corner, length, supplies)
    retention = supplies[-1]
    for supply, margin in reversed(list(zip(supplies, margins))):
        if margin < 1e-3:
            break
        retention = supply
    return {f"hold_snm_mv_pull_up_{length}": margins[-1] * 1e3,
            f"retention_mv_pull_up_{length}": retention * 1e3}


def cell_standby(corner, length):
    """Supply and write-bitline currents of one idle cell storing 1, every line at its standby level."""
    vdd = corner["vdd"]
    deck = "\n".join([
        kit.header(corner),
        cell_netlist(length),
        "vvdd vdd 0 {vdd}",
        "vwbl wbl 0 {vdd}",
        "vwblb wblb 0 {vdd}",
        "xcell 0 0 wbl wblb vdd 0 vdd 0 sawtail_cell",
        f".ic v(xcell.q)={vdd} v(xcell.qb)=0",
        ".option abstol=1e-15 gmin=1e-15",
        ".control", "set num_threads=1", "tran 10p 2n",
        "meas tran supply avg i(vvdd) from=1n to=2n",
        "meas tran bitlines avg i(vwblb) from=1n to=2n",
        "meas tran q find v(xcell.q) at=2n",
        ".endc", ".end"])
    found = kit.values(kit.run(deck, title="cell standby"))
    assert found["q"] > 0.9 * vdd, "the cell lost its state"
    return {f"standby_vdd_pa_pull_up_{length}": -found["supply"] * 1e12,
            f"standby_wblb_pa_pull_up_{length}": -found["bitlines"] * 1e12}


def footer(corner):
    """Read current at full drain voltage against the footer width, and with no footer at all."""
    vdd, figures = corner["vdd"], {}
    for width in (*FOOTER_WIDTHS, None):
        if width:
            foot = f"XMtail vvss vdd 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {kit.junctions(width)}"
        else:
            foot = "vfoot vvss 0 0"
        deck = "\n".join([
            kit.header(corner),
            f".include {SPICE / 'sawtail_cell.spice'}",
            "vvdd vdd 0 {vdd}",
            "xcell 0 vdd 0 vdd rbl vvss vdd 0 sawtail_cell",
            f".ic v(xcell.q)=0 v(xcell.qb)={vdd}",
            foot,
            "vrbl rbl 0 {vdd}",
            ".control", "set num_threads=1", "tran 10p 1n",
            "meas tran current avg i(vrbl) from=0.5n to=1n",
            ".endc", ".end"])
        current = -kit.values(kit.run(deck, title="footer"))["current"] * 1e6
        figures[f"read_ua_footer_{width or 'none'}"] = current
    return figures


def read(corner):
    """Row 0 stores 0 and is read with the footer and RWL switched together, vvss starting where standby left it."""
    vdd, standby_vvss = corner["vdd"], standby_level(corner, False)
    deck = column_deck(
        corner, [0] + [1] * (ROWS - 1),
        {"pre_b": edge(vdd, 0.1), "ntail_en": edge(vdd, 0.3), "rwl0": edge(vdd, 0.3)},
        initial=f"v(rbl)={vdd} v(xcol.vvss)={standby_vvss}", stop="1n",
        measures=[f"meas tran top when v(rbl)={vdd - 0.05} fall=1",
                  f"meas tran bottom when v(rbl)={vdd - 0.25} fall=1",
                  f"meas tran develop when v(rbl)={vdd - 0.3} fall=1",
                  "meas tran current avg i(vvssr) from=top to=bottom",
                  "meas tran vvss max v(xcol.vvss) from=top to=bottom"])
    found = kit.values(kit.run(deck, title="read 0"))
    return {"read_ua": found["current"] * 1e6,
            "rbl_slope_mv_per_ps": 200 / ((found["bottom"] - found["top"]) * 1e12),
            "rbl_300mv_ps": (found["develop"] - 0.3e-9) * 1e12,
            "vvss_peak_mv": found["vvss"] * 1e3}


def droop(corner):
    """Row 0 stores 1 and is read while the 15 other rows store 0."""
    vdd = corner["vdd"]
    deck = column_deck(
        corner, [1] + [0] * (ROWS - 1), {"ntail_en": edge(vdd, 0.2), "rwl0": edge(vdd, 0.2)},
        initial=f"v(rbl)={vdd}", stop="1.4n", step="5p",
        measures=["meas tran rbl find v(rbl) at=1.2n", "meas tran leak avg i(vvssr) from=0.9n to=1.2n"])
    found = kit.values(kit.run(deck, title="read 1"))
    return {"read1_droop_1ns_mv": (vdd - found["rbl"]) * 1e3,
            "read1_leak_na": found["leak"] * 1e9}


def precharge(corner):
    vdd, figures = corner["vdd"], {}
    column = (SPICE / "sawtail_column.spice").read_text()
    for width in PRECHARGE_WIDTHS:
        deck = column_deck(
            corner, [1] * ROWS, {"pre_b": edge(vdd, 0.1, rise=False)}, initial="v(rbl)=0", stop="3n", step="5p",
            measures=[f"meas tran restored when v(rbl)={vdd - 0.01} rise=1"], column=resized(column, "pre", width))
        found = kit.values(kit.run(deck, title="precharge"))
        figures[f"precharge_ns_{width}"] = (found["restored"] - 0.1e-9) * 1e9
    return figures


def standby_level(corner, footer_on, width=1.0):
    """Where vvss settles in standby with RBL precharged and every cell storing 0.

    With the footer off vvss takes far longer than any transient to float up to this level,
    so a nodeset operating point finds it.
    """
    column = resized((SPICE / "sawtail_column.spice").read_text(), "tail", width)
    sources = {"pre_b": "0", "ntail_en": str(corner["vdd"] if footer_on else 0)}
    deck = column_deck(corner, [0] * ROWS, sources, column=column)
    deck = deck.replace(".ic ", ".nodeset ").replace("tran 1p 2n", "op\nprint v(xcol.vvss)")
    return float(re.search(r"v\(xcol\.vvss\) = (\S+)", kit.run(deck, title="standby level"))[1])


def standby(corner, footer_on, width=1.0):
    """Read-port current into VSSR in standby, averaged over 1 us from the settled level."""
    settled = standby_level(corner, footer_on, width)
    column = resized((SPICE / "sawtail_column.spice").read_text(), "tail", width)
    sources = {"pre_b": "0", "ntail_en": str(corner["vdd"] if footer_on else 0)}
    deck = column_deck(corner, [0] * ROWS, sources, initial=f"v(xcol.vvss)={settled}", column=column,
                       stop="2u", step="1n",
                       measures=["meas tran current avg i(vvssr) from=1u to=2u",
                                 "meas tran last find v(xcol.vvss) at=2u"])
    found = kit.values(kit.run(deck, title="standby"))
    return found["current"], found["last"]


def leakage(corner, width):
    off, level = standby(corner, False, width)
    on, _ = standby(corner, True, width)
    figures = {f"leak_ratio_footer_{width}": on / off}
    if width == 1.0:
        figures |= {"leak_off_pa": off * 1e12, "leak_on_pa": on * 1e12, "vvss_standby_mv": level * 1e3}
    return figures


def main():
    corners = kit.corners()
    jobs = [(name, step) for name in corners for step in (footer, precharge, droop, read)]
    jobs += [(name, step, length) for name in corners for step in (write, hold) for length in PULL_UP_LENGTHS]
    jobs += [("ff_hot", cell_standby, length) for length in PULL_UP_LENGTHS]
    # Standby leakage only matters at ff_hot; at the other corners it is down in the simulator's noise.
    jobs += [("ff_hot", leakage, width) for width in FOOTER_WIDTHS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda job: job[1](corners[job[0]], *job[2:]), jobs))
    results = {name: {} for name in corners}
    for (name, *_), figures in zip(jobs, found):
        results[name] |= figures

    kit.write_figures(OUT, "sizing/cell.py", results)


if __name__ == "__main__":
    main()
