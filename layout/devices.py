"""Transistors, taps, contacts and vias for the sawtail layouts (sky130A, units of um)."""

from dataclasses import dataclass, field

import gdstk

from layout import layers

GRID = 0.005

# contact and via cuts
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.20

# transistor geometry
SD_SPACE = 0.28
SD_END = 0.27
ENDCAP = 0.13
GATE_CONTACT_GAP = 0.30
IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.18

# merge distances, half the layer's minimum spacing
CLOSE = {
    layers.NSDM: 0.185,
    layers.PSDM: 0.185,
    layers.NPC: 0.13,
    layers.HVTP: 0.185,
    layers.NWELL: 0.64,
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    """Rectangle centred on (x, y)."""
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, x, y, text, pin=None, size=(0.26, 0.26)):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))
    if pin is not None:
        box(cell, pin, x, y, *size)


# vertical stacks

def licon_li(cell, x, y):
    """Diffusion or poly contact with its li pad, long in y."""
    box(cell, layers.LICON, x, y, LICON, LICON)
    box(cell, layers.LI, x, y, 0.17, 0.35)


def mcon(cell, x, y, m1="v"):
    """li to met1; m1 is the direction of the met1 pad's long side."""
    box(cell, layers.LI, x, y, 0.17, 0.35)
    box(cell, layers.MCON, x, y, MCON, MCON)
    box(cell, layers.MET1, x, y, *((0.26, 0.34) if m1 == "v" else (0.34, 0.26)))


def via1(cell, x, y, m1="h", m2="v"):
    box(cell, layers.VIA, x, y, VIA1, VIA1)
    box(cell, layers.MET1, x, y, *((0.26, 0.34) if m1 == "v" else (0.34, 0.26)))
    box(cell, layers.MET2, x, y, *((0.26, 0.32) if m2 == "v" else (0.32, 0.26)))


def via2(cell, x, y):
    box(cell, layers.VIA2, x, y, VIA2, VIA2)
    box(cell, layers.MET2, x, y, 0.28, 0.37)
    box(cell, layers.MET3, x, y, 0.5, 0.5)


def stack(cell, x, y, top="met2"):
    """li up to met1, met2 or met3 at one point."""
    mcon(cell, x, y, m1="v")
    if top in ("met2", "met3"):
        via1(cell, x, y, m1="v", m2="v")
    if top == "met3":
        via2(cell, x, y)


# wires, centred on their line

def hwire(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


# transistors

def contact_rows(w):
    """Centres, from the diffusion's bottom edge, of the licons across a width w."""
    count = max(1, int((w - 0.12 - LICON) / (2 * LICON) + 1e-9) + 1)
    span = count * LICON + (count - 1) * LICON
    first = (w - span) / 2 + LICON / 2
    return [snap(first + i * 2 * LICON) for i in range(count)]


def gate_contact(cell, x, y, poly_width=0.15):
    """Poly pad, licon, npc and li pad centred on (x, y); poly reaches down or up to the gate by the caller."""
    box(cell, layers.POLY, x, y, max(0.27, poly_width), 0.33)
    box(cell, layers.NPC, x, y, 0.37, 0.37)
    licon_li(cell, x, y)


@dataclass
class Mos:
    kind: str
    w: float
    l: float
    diffusion: tuple
    sd: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def width(self):
        return self.diffusion[2] - self.diffusion[0]


def mos(cell, x, y, kind, w, l, fingers=1, gate="top", join=False, space=SD_SPACE, end=SD_END,
        implant=True, well=True, hvt=False, poly_top=None, poly_bottom=None, centers=None, length=None,
        skip=()):
    """One transistor row of `fingers` gates on one diffusion, lower left corner at (x, y).

    kind is "nfet" or "pfet"; gate is "top", "bottom", "alternate", "none" or a list of these,
    one a finger. join ties every finger together with a poly bar through the contacts.
    centers (gate centres from x) and length replace the regular pitch; skip lists source or
    drain regions, counted from 0 at the left, that get no contact (inside a series stack).
    Returns a Mos: sd holds (x, y) of every source or drain li strip centre from left to right,
    poly the centre x of every gate, gates the (x, y) of every gate contact.
    """
    if centers is None:
        centers = [end + l / 2 + index * (l + space) for index in range(fingers)]
        length = 2 * end + fingers * l + (fingers - 1) * space
    fingers = len(centers)
    x1 = x + length
    y1 = y + w
    result = Mos(kind, w, l, (snap(x), snap(y), snap(x1), snap(y1)))
    rect(cell, layers.DIFF, x, y, x1, y1)

    # source and drain contacts
    rows = contact_rows(w)
    for index in range(fingers + 1):
        if index == 0:
            cx = x + 0.04 + LICON / 2
        elif index == fingers:
            cx = x1 - 0.04 - LICON / 2
        else:
            cx = x + (centers[index - 1] + centers[index]) / 2
        if index in skip:
            result.sd.append((snap(cx), snap(y + w / 2)))
            continue
        for row in rows:
            box(cell, layers.LICON, cx, y + row, LICON, LICON)
        rect(cell, layers.LI, cx - 0.085, y + rows[0] - 0.085 - 0.09,
             cx + 0.085, y + rows[-1] + 0.085 + 0.09)
        result.sd.append((snap(cx), snap(y + w / 2)))

    # gates and their contacts
    top_contact = y1 + GATE_CONTACT_GAP + LICON / 2
    bottom_contact = y - GATE_CONTACT_GAP - LICON / 2
    for index in range(fingers):
        gx = x + centers[index]
        result.poly.append(snap(gx))
        side = gate[index] if isinstance(gate, (list, tuple)) else gate
        if gate == "alternate":
            side = "top" if index % 2 == 0 else "bottom"
        high = y1 + ENDCAP if poly_top is None else poly_top
        low = y - ENDCAP if poly_bottom is None else poly_bottom
        if side == "top":
            high = max(high, top_contact)
            gate_contact(cell, gx, top_contact, l)
            result.gates.append((snap(gx), snap(top_contact)))
        elif side == "bottom":
            low = min(low, bottom_contact)
            gate_contact(cell, gx, bottom_contact, l)
            result.gates.append((snap(gx), snap(bottom_contact)))
        rect(cell, layers.POLY, gx - l / 2, low, gx + l / 2, high)
    if join and fingers > 1 and gate in ("top", "bottom"):
        cy = top_contact if gate == "top" else bottom_contact
        rect(cell, layers.POLY, result.poly[0] - l / 2, cy - 0.165, result.poly[-1] + l / 2, cy + 0.165)

    # implant, well and threshold
    margin = IMPLANT_MARGIN
    rect(cell, layers.NSDM if kind == "nfet" else layers.PSDM, x - margin, y - margin, x1 + margin, y1 + margin)
    if kind == "pfet" and well:
        rect(cell, layers.NWELL, x - WELL_MARGIN, y - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    if kind == "pfet" and hvt:
        rect(cell, layers.HVTP, x - WELL_MARGIN, y - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    return result


def tap(cell, x0, y0, x1, kind, height=0.41, well=True):
    """Horizontal tap strip from x0 to x1 with its bottom at y0; kind "p" (substrate) or "n" (well).

    Returns the (x, y) of its licons, 0.36 apart and covered by li, so that tap_mcons can put an
    mcon on each under a met1 rail.
    """
    y1 = y0 + height
    rect(cell, layers.TAP, x0, y0, x1, y1)
    pitch = LICON + 0.19
    count = max(1, int((x1 - x0 - 0.24 - LICON) / pitch + 1e-9) + 1)
    span = LICON + (count - 1) * pitch
    first = x0 + (x1 - x0 - span) / 2 + LICON / 2
    cy = y0 + height / 2
    points = []
    for index in range(count):
        cx = first + index * pitch
        box(cell, layers.LICON, cx, cy, LICON, LICON)
        points.append((snap(cx), snap(cy)))
    rect(cell, layers.LI, first - LICON / 2 - 0.08, cy - 0.085, points[-1][0] + LICON / 2 + 0.08, cy + 0.085)
    margin = IMPLANT_MARGIN
    rect(cell, layers.PSDM if kind == "p" else layers.NSDM, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if kind == "n" and well:
        rise = max(WELL_MARGIN, (0.84 - height) / 2)
        rect(cell, layers.NWELL, x0 - WELL_MARGIN, y0 - rise, x1 + WELL_MARGIN, y1 + rise)
    return points


def tap_mcons(cell, points, every=1):
    """mcons on a tap's licons, for a met1 rail drawn over them by the caller."""
    for cx, cy in points[::every]:
        box(cell, layers.MCON, cx, cy, MCON, MCON)


# finishing

def close_gaps(cell, layer_list=None):
    """Merge implant, npc and well shapes closer than their minimum spacing.

    Devices and taps each draw their own implant, which leaves slivers between neighbours that
    both decks flag. A closing (grow, then shrink) of each layer removes them.
    """
    for layer in layer_list or CLOSE:
        distance = CLOSE[layer]
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
        if not shapes:
            continue
        cell.remove(*shapes)
        grown = gdstk.offset(shapes, distance, join="miter", use_union=True, layer=layer[0], datatype=layer[1])
        closed = gdstk.offset(grown, -distance, join="miter", layer=layer[0], datatype=layer[1])
        cell.add(*closed)
