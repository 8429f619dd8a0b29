"""sawtail read column: 16 8T cells with tap rows, Ntail, the RBL precharge and the sense amplifier."""

import sys
from pathlib import Path

import gdstk

from layout import cell as bitcell
from layout import devices, layers
from layout.devices import box, label, rect, snap
from layout.sense import draw_sense

ROWS = 16
PITCH = bitcell.PITCH
WIDTH = bitcell.WIDTH
TRACKS = bitcell.TRACKS
TAP_ROWS = (0, 8, 16)           # a tap row below these rows, and one above the last
MARGIN = 1.0                    # either side of the sense amplifier
CHANNEL = 1.0                   # between the amplifier and the array
SUPPLY_TRACKS = {"VSS_SHIELD": "VSS", "VSS": "VSS", "VSS_RIGHT": "VSS", "VDD": "VDD"}

# implant split of a tap row, where it meets the cells' own implants
NSDM_LEFT = bitcell.LEFT_N + bitcell.STRIP + 0.125
WELL = (bitcell.LEFT_P - 0.18, bitcell.RIGHT_P + bitcell.STRIP + 0.18)


def draw_tap_row(library):
    """Substrate and well taps between two band A edges, one pitch high."""
    cell = gdstk.Cell("sawtail_taps")
    split_left = NSDM_LEFT - 0.38
    split_right = bitcell.RIGHT_N + bitcell.STRIP + 0.125

    # implants: the taps' own types, with every step of a merged implant edge at least 0.38 wide
    rect(cell, layers.PSDM, bitcell.READ - 0.125, 0.25, split_left, PITCH - 0.25)
    rect(cell, layers.NSDM, split_left, 0.25, split_right, PITCH - 0.25)
    rect(cell, layers.PSDM, split_right, 0.25, WIDTH - 0.025, PITCH - 0.25)
    rect(cell, layers.NWELL, WELL[0], 0, WELL[1], PITCH)

    y0 = (PITCH - 0.41) / 2
    left = devices.tap(cell, bitcell.READ, y0, split_left - 0.125, "p")
    well = devices.tap(cell, bitcell.LEFT_P, y0, bitcell.RIGHT_P + bitcell.STRIP, "n", well=False)
    right = devices.tap(cell, split_right + 0.125, y0, WIDTH - 0.15, "p")

    # met1 straps to the supply tracks
    cy = PITCH / 2
    devices.tap_mcons(cell, left)
    devices.tap_mcons(cell, well)
    devices.tap_mcons(cell, right)
    strap(cell, [x for x, _ in left] + [TRACKS["VSS_SHIELD"][0], TRACKS["VSS"][0]], cy)
    strap(cell, [x for x, _ in well] + [TRACKS["VDD"][0]], cy)
    strap(cell, [x for x, _ in right] + [TRACKS["VSS_RIGHT"][0]], cy)
    for name in ("VSS_SHIELD", "VSS", "VDD", "VSS_RIGHT"):
        box(cell, layers.VIA, TRACKS[name][0], cy, 0.15, 0.15)

    for name, (x, width) in TRACKS.items():
        if name != "VVSS":
            rect(cell, layers.MET2, x - width / 2, 0, x + width / 2, PITCH)
    library.add(cell)
    return cell


def strap(cell, xs, y):
    rect(cell, layers.MET1, min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)


def row_origin(row):
    """Lower edge of a row in the array, past the tap rows and rows below it."""
    taps = sum(1 for start in TAP_ROWS if start <= row)
    return (row + taps) * PITCH


def draw_array(library):
    """Rows alternate in orientation so that every band between two rows is shared."""
    bit = bitcell.draw_cell(library)
    taps = draw_tap_row(library)
    cell = gdstk.Cell("sawtail_array")
    for row in range(ROWS):
        base = row_origin(row)
        if row % 2 == 0:
            cell.add(gdstk.Reference(bit, (0, base)))
        else:
            cell.add(gdstk.Reference(bit, (0, base + PITCH), x_reflection=True))
    for start in TAP_ROWS:
        cell.add(gdstk.Reference(taps, (0, row_origin(start) - PITCH if start < ROWS else row_origin(ROWS - 1) + PITCH)))

    # VVSS, from the lowest read port up to Ntail above the array
    x, width = TRACKS["VVSS"]
    rect(cell, layers.MET2, x - width / 2, row_origin(0) - 0.16, x + width / 2, array_top())
    library.add(cell)
    return cell


def array_top():
    return row_origin(ROWS - 1) + 2 * PITCH


def row_band(row):
    """Height of the row's band A edge in the array, and the direction into the row from it."""
    base = row_origin(row)
    return (base, 1) if row % 2 == 0 else (base + PITCH, -1)


def draw_footer(library):
    """Ntail and the precharge, drawn above the array's top edge; returns the cell and its line heights."""
    cell = gdstk.Cell("sawtail_footer")
    lines = {"NTAIL_EN": 2.1, "PRE_B": 2.5, "VSSR": 2.9}

    # Ntail: drain on VVSS, source up to VSSR
    tail = devices.mos(cell, 1.6, 0.3, "nfet", 1.0, 0.15, gate="top")
    (drain_x, _), (source_x, _) = tail.sd
    jog = 1.05
    box(cell, layers.MCON, drain_x, jog, 0.17, 0.17)
    box(cell, layers.VIA, TRACKS["VVSS"][0], jog, 0.15, 0.15)
    rect(cell, layers.MET1, TRACKS["VVSS"][0] - 0.13, jog - 0.16, drain_x + 0.115, jog + 0.16)
    devices.stack(cell, source_x, jog)
    devices.vwire(cell, layers.MET2, source_x, jog, lines["VSSR"] + 0.16, 0.26)
    devices.via1(cell, source_x, lines["VSSR"])
    gate_x, gate_y = tail.gates[0]
    devices.mcon(cell, gate_x, gate_y)
    devices.vwire(cell, layers.MET1, gate_x, gate_y, lines["NTAIL_EN"], 0.26)

    # precharge: drain on RBL, source on VDD
    pre = devices.mos(cell, 3.38, 0.3, "pfet", 0.42, 0.15, gate="top")
    (drain_x, drain_y), (source_x, source_y) = pre.sd
    box(cell, layers.MCON, drain_x, drain_y, 0.17, 0.17)
    box(cell, layers.VIA, TRACKS["RBL"][0], drain_y, 0.15, 0.15)
    rect(cell, layers.MET1, TRACKS["RBL"][0] - 0.13, drain_y - 0.16, drain_x + 0.115, drain_y + 0.16)
    devices.stack(cell, source_x, source_y)
    rect(cell, layers.MET2, TRACKS["VDD"][0] - 0.13, source_y - 0.16, source_x + 0.13, source_y + 0.16)
    gate_x, gate_y = pre.gates[0]
    devices.stack(cell, gate_x, gate_y)
    devices.vwire(cell, layers.MET2, gate_x, gate_y, lines["PRE_B"] + 0.16, 0.26)
    devices.via1(cell, gate_x, lines["PRE_B"])

    # tracks into the footer, and the well of the precharge
    for name, reach in (("VVSS", jog), ("RBL", drain_y), ("VDD", source_y)):
        x, width = TRACKS[name]
        rect(cell, layers.MET2, x - width / 2, 0, x + width / 2, reach + 0.16)
    rect(cell, layers.NWELL, WELL[0], 0, WELL[1], 0.9)
    library.add(cell)
    return cell, lines


def draw_column(library):
    """The array above the sense amplifier, which sets the column's width."""
    sense, sense_ports = draw_sense(library)
    array = draw_array(library)
    footer, lines = draw_footer(library)
    cell = gdstk.Cell("sawtail_column")

    # placement: the array's RBL track straight above the amplifier's input pad
    (left, bottom), (right, top) = sense.bounding_box()
    sense_x = MARGIN - left
    width = snap(sense_x + right + MARGIN)
    port = {name: (layer, snap(sense_x + x), snap(y)) for name, (layer, x, y) in sense_ports.items()}
    array_x = snap(port["IN"][1] - TRACKS["RBL"][0])
    array_y = snap(top + CHANNEL)
    assert 0 <= array_x and array_x + WIDTH <= width, "array outside the column"
    footer_y = array_y + array_top()
    cell.add(gdstk.Reference(sense, (sense_x, 0)))
    cell.add(gdstk.Reference(array, (array_x, array_y)))
    cell.add(gdstk.Reference(footer, (array_x, footer_y)))

    def track_x(name):
        return array_x + TRACKS[name][0]

    # RBL down to the input pad on met3
    _, rbl_x, in_y = port["IN"]
    channel = array_y - CHANNEL / 2
    devices.vwire(cell, layers.MET2, rbl_x, channel - 0.2, array_y, 0.26)
    devices.via2(cell, rbl_x, channel)
    devices.vwire(cell, layers.MET3, rbl_x, in_y, channel, 0.3)

    # The array's well joins the amplifier's top well across the channel, which is narrower than
    # the well spacing.
    rect(cell, layers.NWELL, array_x + WELL[0], top - 0.5, array_x + WELL[1], array_y)

    # VDD onto the amplifier's top rail
    _, _, vdd_y = port["VDD"]
    devices.vwire(cell, layers.MET2, track_x("VDD"), vdd_y - 0.16, array_y, 0.26)
    devices.via1(cell, track_x("VDD"), vdd_y)

    # VSS through the right margin to the amplifier's bottom rail
    _, _, vss_y = port["VSS"]
    margin_x = width - MARGIN / 2
    devices.vwire(cell, layers.MET2, track_x("VSS_RIGHT"), channel - 0.16, array_y, 0.26)
    devices.via1(cell, track_x("VSS_RIGHT"), channel)
    devices.hwire(cell, layers.MET1, track_x("VSS_RIGHT") - 0.17, margin_x + 0.17, channel, 0.26)
    devices.via1(cell, margin_x, channel)
    devices.vwire(cell, layers.MET2, margin_x, vss_y - 0.16, channel + 0.16, 0.26)
    devices.via1(cell, margin_x, vss_y)
    devices.hwire(cell, layers.MET1, sense_x + right - 0.2, margin_x + 0.17, vss_y, 0.48)

    # VREF and SE across the column on met3, below the input pads
    _, vref_x, vref_y = port["VREF"]
    vref_line = in_y - 1.0
    se_line = vref_line - 0.7
    devices.vwire(cell, layers.MET3, vref_x, vref_line, vref_y, 0.3)
    devices.hwire(cell, layers.MET3, 0, width, vref_line, 0.3)
    _, se_x, se_y = port["SE"]
    se_drop = MARGIN / 2
    devices.hwire(cell, layers.MET1, se_drop - 0.17, se_x + 0.1, se_y, 0.26)
    devices.via1(cell, se_drop, se_y)
    devices.vwire(cell, layers.MET2, se_drop, se_line, se_y, 0.26)
    devices.via2(cell, se_drop, se_line)
    devices.hwire(cell, layers.MET3, 0, width, se_line, 0.3)

    # PRE_B from the footer down beside the array to the amplifier's reference switch
    _, pre_x, pre_y = port["PRE_B"]
    devices.vwire(cell, layers.MET2, pre_x, pre_y - 0.15, footer_y + lines["PRE_B"] + 0.16, 0.26)
    devices.via1(cell, pre_x, footer_y + lines["PRE_B"])

    # wordlines and footer lines across the column
    for row in range(ROWS):
        band, side = row_band(row)
        for name, offset in (("RWL", bitcell.RWL_Y), ("WWL", bitcell.WWL_Y)):
            y = array_y + band + side * offset
            devices.hwire(cell, layers.MET1, 0, width, y, bitcell.LINE)
            label(cell, layers.MET1_LABEL, 0.07, y, f"{name}{row}", layers.MET1_PIN, (0.14, 0.14))
    for name, line_y in lines.items():
        devices.hwire(cell, layers.MET1, 0, width, footer_y + line_y, 0.2)
        label(cell, layers.MET1_LABEL, 0.1, footer_y + line_y, name, layers.MET1_PIN, (0.2, 0.2))
    label(cell, layers.MET3_LABEL, 0.15, vref_line, "VREF", layers.MET3_PIN, (0.3, 0.3))
    label(cell, layers.MET3_LABEL, 0.15, se_line, "SE", layers.MET3_PIN, (0.3, 0.3))

    # column wires at the array's top, and the amplifier's outputs
    for track, net in (("WBL", "WBL"), ("WBLB", "WBLB"), ("RBL", "RBL"), *SUPPLY_TRACKS.items()):
        label(cell, layers.MET2_LABEL, track_x(track), footer_y - 0.3, net, layers.MET2_PIN, (0.14, 0.3))
    for name in ("Q", "DONE"):
        layer, x, y = port[name]
        label(cell, layers.MET1_LABEL, x, y, name, layers.MET1_PIN, (0.14, 0.14))

    library.add(cell)
    return cell


def main(folder):
    library = gdstk.Library("sawtail_column", unit=1e-6, precision=1e-9)
    draw_column(library)
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "sawtail_column.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
