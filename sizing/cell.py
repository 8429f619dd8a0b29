"""Write, read, precharge, footer and standby figures of the bit cell in its column."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit
from sense import standard_cells

SPICE = kit.ROOT / "spice"
OUT = Path(__file__).resolve().parent / "tables" / "cell.csv"
ROWS = 16
PRECHARGE_WIDTHS = (0.42, 0.6, 0.84)
FOOTER_WIDTHS = (0.42, 1.0, 2.0)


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


def write(corner):
    vdd = corner["vdd"]
    deck = "\n".join([
        kit.header(corner),
        f".include {SPICE / 'sawtail_cell.spice'}",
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
    return {"write_flip_ps": (found["flip"] - 0.2e-9) * 1e12, "write_90_ps": (found["full"] - 0.2e-9) * 1e12}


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
    jobs = [(name, step) for name in corners for step in (write, footer, precharge, droop, read)]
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
