"""sawtail 8T bit cell: a point-symmetric 6T write port with the read port on its left."""

import gdstk

from layout import layers
from layout.devices import box, rect

# Rows are stacked mirrored, so the contacts on the cell's bottom edge (band A) and top edge
# (band B) are shared with the neighbouring row. Diffusion strips run vertically, gates and
# wordlines horizontally, and the column wires vertically on met2.
PITCH = 1.2
WIDTH = 6.6

# diffusion strips, left edges (all 0.42 wide)
STRIP = 0.42
READ = 0.72           # read port: VVSS, qb gate, rn, RWL gate, RBL
LEFT_N = 1.89         # WBL pass gate and left pull-down
LEFT_P = 2.83         # left pull-up
RIGHT_P = 4.37        # right pull-up
RIGHT_N = 5.31        # WBLB pass gate and right pull-down

# gate rows, bottom edges
LOW = 0.14
HIGH = PITCH - 0.29
GATE = 0.15
PULL_UP = 0.25        # gate length of both pull-ups
ENDCAP = 0.13
MIDDLE = PITCH / 2    # storage contacts

# met2 tracks, centres and widths
TRACKS = {
    "VVSS": (0.13, 0.26),
    "VSS_SHIELD": (0.53, 0.26),
    "RBL": (0.93, 0.26),
    "VSS": (1.33, 0.26),
    "WBL": (2.10, 0.26),
    "VDD": (3.81, 0.26),
    "WBLB": (5.52, 0.26),
    "VSS_RIGHT": (5.92, 0.26),
}

# met1 wordlines, centre heights
RWL_Y = 0.415
WWL_Y = 0.785
LINE = 0.14


def centre(strip):
    return strip + STRIP / 2


def licon(cell, x, y):
    box(cell, layers.LICON, x, y, 0.17, 0.17)


def poly_contact(cell, x, y):
    """licon, npc and li on a poly pad that the caller draws."""
    licon(cell, x, y)
    box(cell, layers.NPC, x, y, 0.37, 0.37)
    box(cell, layers.LI, x, y, 0.17, 0.34)


def wordline_landing(cell, x, y):
    """mcon on a poly contact, with its met1 landing on the wordline."""
    box(cell, layers.MCON, x, y, 0.17, 0.17)
    box(cell, layers.MET1, x, y, 0.29, 0.23)


def band_contact(cell, x, y, via_x=None):
    """Shared diffusion contact on a band, with mcon, met1 and a via to its met2 track."""
    licon(cell, x, y)
    box(cell, layers.LI, x, y, 0.17, 0.35)
    box(cell, layers.MCON, x, y, 0.17, 0.17)
    if via_x is None or abs(via_x - x) < 1e-6:
        box(cell, layers.VIA, x, y, 0.15, 0.15)
        box(cell, layers.MET1, x, y, 0.30, 0.32)
        return
    box(cell, layers.VIA, via_x, y, 0.15, 0.15)
    low, high = sorted((x, via_x))
    left = low - (0.13 if low == via_x else 0.115)
    right = high + (0.13 if high == via_x else 0.115)
    rect(cell, layers.MET1, left, y - 0.16, right, y + 0.16)


def draw_cell(library):
    cell = gdstk.Cell("sawtail_cell")
    top = PITCH

    # diffusion
    for strip in (READ, LEFT_N, RIGHT_N):
        rect(cell, layers.DIFF, strip, -0.125, strip + STRIP, top + 0.125)
    rect(cell, layers.DIFF, LEFT_P, -0.125, LEFT_P + STRIP, MIDDLE + 0.125)
    rect(cell, layers.DIFF, RIGHT_P, MIDDLE - 0.125, RIGHT_P + STRIP, top + 0.125)

    # implants and well
    rect(cell, layers.NSDM, READ - 0.125, -0.25, LEFT_N + STRIP + 0.125, top + 0.25)
    rect(cell, layers.NSDM, RIGHT_N - 0.125, -0.25, RIGHT_N + STRIP + 0.125, top + 0.25)
    rect(cell, layers.PSDM, LEFT_P - 0.125, -0.25, RIGHT_P + STRIP + 0.125, top + 0.25)
    rect(cell, layers.NWELL, LEFT_P - 0.18, -0.31, RIGHT_P + STRIP + 0.18, top + 0.31)

    # Both cross-coupling contacts sit in the gap between the pull-ups, each 0.235 um from the
    # p-diffusion, which is Magic's poly contact to p-diffusion rule rather than the 0.19 um of licon.14.
    # The pull-ups' longer gates grow towards the storage contacts, and each pad sits 0.21 um
    # above or below the other side's wide gate, since the gap is too narrow to clear it sideways.

    # qb gate: read driver, left pull-down and pull-up, pad in the gap on the right
    qb_pad = (RIGHT_P - 0.32, HIGH + GATE - PULL_UP - 0.21 - 0.165)
    rect(cell, layers.POLY, READ - 0.13, LOW, qb_pad[0] + 0.135, LOW + GATE)
    rect(cell, layers.POLY, LEFT_P - ENDCAP, LOW, LEFT_P + STRIP + ENDCAP, LOW + PULL_UP)
    rect(cell, layers.POLY, qb_pad[0] - 0.135, LOW, qb_pad[0] + 0.135, qb_pad[1] + 0.165)
    poly_contact(cell, *qb_pad)

    # q gate: right pull-up and pull-down, pad in the gap on the left
    q_pad = (LEFT_P + STRIP + 0.32, LOW + PULL_UP + 0.21 + 0.165)
    rect(cell, layers.POLY, q_pad[0] - 0.135, HIGH, RIGHT_N + STRIP + 0.13, HIGH + GATE)
    rect(cell, layers.POLY, RIGHT_P - ENDCAP, HIGH + GATE - PULL_UP, RIGHT_P + STRIP + ENDCAP, HIGH + GATE)
    rect(cell, layers.POLY, q_pad[0] - 0.135, q_pad[1] - 0.165, q_pad[0] + 0.135, HIGH + GATE)
    poly_contact(cell, *q_pad)
    rect(cell, layers.NPC, q_pad[0] - 0.185, qb_pad[1] - 0.185, qb_pad[0] + 0.185, q_pad[1] + 0.185)

    # RWL gate, pad on the cell's left edge
    rwl_pad = (0.245, RWL_Y)
    rect(cell, layers.POLY, rwl_pad[0] - 0.135, HIGH, READ + STRIP + 0.13, HIGH + GATE)
    rect(cell, layers.POLY, rwl_pad[0] - 0.135, rwl_pad[1] - 0.165, rwl_pad[0] + 0.135, HIGH + GATE)
    poly_contact(cell, *rwl_pad)
    wordline_landing(cell, *rwl_pad)

    # WWL gates: left pass gate high with its pad between the read port and it, right pass gate low
    wwl_left = (1.615, WWL_Y)
    rect(cell, layers.POLY, wwl_left[0] - 0.135, HIGH, LEFT_N + STRIP + 0.13, HIGH + GATE)
    rect(cell, layers.POLY, wwl_left[0] - 0.135, wwl_left[1] - 0.165, wwl_left[0] + 0.135, HIGH + GATE)
    poly_contact(cell, *wwl_left)
    wordline_landing(cell, *wwl_left)
    wwl_right = (6.205, WWL_Y)
    rect(cell, layers.POLY, RIGHT_N - 0.13, LOW, wwl_right[0] + 0.135, LOW + GATE)
    rect(cell, layers.POLY, wwl_right[0] - 0.135, LOW, wwl_right[0] + 0.135, wwl_right[1] + 0.165)
    poly_contact(cell, *wwl_right)
    wordline_landing(cell, *wwl_right)

    # storage nodes in li: q joins the left pair to the q pad, qb the right pair to the qb pad
    for strip in (LEFT_N, LEFT_P, RIGHT_P, RIGHT_N):
        licon(cell, centre(strip), MIDDLE)
    rect(cell, layers.LI, centre(LEFT_N) - 0.165, MIDDLE - 0.085, q_pad[0] + 0.085, MIDDLE + 0.085)
    rect(cell, layers.LI, qb_pad[0] - 0.085, MIDDLE - 0.085, centre(RIGHT_N) + 0.165, MIDDLE + 0.085)

    # band A (bottom): VVSS, VSS, VDD, WBLB
    band_contact(cell, centre(READ), 0, TRACKS["VVSS"][0])
    band_contact(cell, centre(LEFT_N), 0, TRACKS["VSS"][0])
    band_contact(cell, centre(LEFT_P), 0, TRACKS["VDD"][0])
    band_contact(cell, centre(RIGHT_N), 0)

    # band B (top): RBL, WBL, VDD, VSS
    band_contact(cell, centre(READ), top)
    band_contact(cell, centre(LEFT_N), top)
    band_contact(cell, centre(RIGHT_P), top, TRACKS["VDD"][0])
    band_contact(cell, centre(RIGHT_N), top, TRACKS["VSS_RIGHT"][0])

    # wordlines across the cell
    for y in (RWL_Y, WWL_Y):
        rect(cell, layers.MET1, 0, y - LINE / 2, WIDTH, y + LINE / 2)

    # column wires; the array draws VVSS as one rail, so the cell has only the via's pad
    for name, (x, width) in TRACKS.items():
        if name == "VVSS":
            box(cell, layers.MET2, x, 0, width, 0.32)
        else:
            rect(cell, layers.MET2, x - width / 2, -0.16, x + width / 2, top + 0.16)

    library.add(cell)
    return cell

