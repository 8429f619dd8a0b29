"""Layout of sawtail_sense, the column's StrongARM sense amplifier with its SR hold latch."""

import sys
from pathlib import Path

import gdstk

from layout import devices as dev
from layout import layers as lay

HALF_WIDTH = 5.95
TRACK_PITCH = 0.44
GAP_MARGIN = 0.375
TAP_HEIGHT = 0.41
RAIL_HEIGHT = 0.48

# met2 columns that run through several rows
# outa runs outside the VDD tie, where SE's column does not reach it, to match outb
X_OUTA = -5.75
X_VDD_TIE = -5.3
X_SE_LEFT = -4.9
X_SE_LATE = 3.62
X_SE_RIGHT = 4.0
X_VSS_TIE = 4.4
X_OUTB = 4.85
X_INPUT = 2.3
# reference switch in the reset row beside the latch, and PRE_B's column up to the cell's top
X_SWITCH = 3.78
X_PRE_B = 5.45

# input pair: gate centres of IN and VREF from the cell's centre line, and the gap between its
# two diffusions; the tail device and boost start at TAIL_X from the centre line
PAIR_GAP = 0.27
PAIR_IN = PAIR_GAP / 2 + dev.SD_END + 0.25 + 0.78
PAIR_VREF = PAIR_GAP / 2 + dev.SD_END + 0.25
TAIL_X = 2.7

# logic gates: gate nets, then n and p source/drain nets from the left (None: no contact),
# then n and p finger widths; one tuple an island
BUF_1 = [(["A", "a"], ["a", "VSS", "X"], ["a", "VDD", "X"], 0.52, 0.79)]
NAND2_1 = [(["A", "B"], ["Y", None, "VSS"], ["Y", "VDD", "Y"], 0.65, 1.0)]
NAND2_2 = [(["A", "B", "B", "A"], ["Y", "m", "VSS", "m", "Y"], ["Y", "VDD", "Y", "VDD", "Y"], 0.65, 1.0)]
# two inverters, and Q's o21ai with doubled B1
INVERTERS = [(["A"], ["a", "VSS"], ["a", "VDD"], 0.42, 1.0),
             (["a"], ["VSS", "X"], ["VDD", "X"], 0.65, 1.5)]
O21AI = [(["A2", "A1", "B1", "B1"], ["m", "VSS", "m", "Y", "m"], ["VDD", "p", "Y", "VDD", "Y"], 0.84, 1.5)]
BUF_2 = [(["A"], ["a", "VSS"], ["a", "VDD"], 0.42, 0.64),
         (["a", "a"], ["VSS", "X", "VSS"], ["VDD", "X", "VDD"], 0.65, 1.0)]

LOGIC_PITCH = 0.68
LOGIC_END = 0.39
ISLAND_GAP = 0.3


def sd_pin(cell, x, y):
    """Source or drain strip up to a met2 pad."""
    dev.mcon(cell, x, y, m1="v")
    dev.via1(cell, x, y, m1="v", m2="v")


def gate_pin(cell, x, y):
    dev.box(cell, lay.MCON, x, y, dev.MCON, dev.MCON)


def track(cell, y, x0, x1):
    dev.hwire(cell, lay.MET1, min(x0, x1) - 0.17, max(x0, x1) + 0.17, y, 0.26)


def drop(cell, x, y0, y1, via_at=()):
    """met2 column from y0 to y1, with via1 and pads where listed."""
    dev.vwire(cell, lay.MET2, x, min(y0, y1), max(y0, y1), 0.14)
    for y in via_at:
        dev.via1(cell, x, y, m1="h", m2="v")


def rail(cell, y, net=None):
    """Tap strip under a met1 rail across the cell; the rail's centre is y."""
    kind = "p" if net == "VSS" else "n"
    points = dev.tap(cell, -HALF_WIDTH + 0.1, y - TAP_HEIGHT / 2, HALF_WIDTH - 0.1, kind, TAP_HEIGHT)
    dev.tap_mcons(cell, points)
    dev.hwire(cell, lay.MET1, -HALF_WIDTH, HALF_WIDTH, y, RAIL_HEIGHT)


def to_rail(cell, x, y_strip_end, y_rail):
    """li from a source strip's end to a rail's tap li."""
    dev.vwire(cell, lay.LI, x, min(y_strip_end, y_rail), max(y_strip_end, y_rail), 0.17)


# logic rows

def place_logic(gates, x0):
    """Islands of a row of logic gates from x0; returns islands and the row's right end."""
    islands = []
    x = x0
    for name, kind, inputs in gates:
        nets = dict(inputs)
        for gate_nets, n_nets, p_nets, wn, wp in kind:
            def rename(net):
                if net in (None, "VSS", "VDD"):
                    return net
                return nets.get(net, f"{name}_{net}")
            fingers = len(gate_nets)
            length = 2 * LOGIC_END + 0.15 + (fingers - 1) * LOGIC_PITCH
            islands.append(dict(x=x, length=length, gates=[rename(n) for n in gate_nets],
                                n=[rename(n) for n in n_nets], p=[rename(n) for n in p_nets], wn=wn, wp=wp))
            x += length + ISLAND_GAP
    return islands, x - ISLAND_GAP


def assign_tracks(spans):
    """Greedy interval packing of nets onto tracks; spans maps net -> (x0, x1)."""
    ends = []
    result = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if x0 - end >= 0.48:
                ends[index] = x1
                result[net] = index
                break
        else:
            result[net] = len(ends)
            ends.append(x1)
    return result, len(ends)


def logic_row(cell, islands, n_outer, n_rail, p_rail, up, entries):
    """Draw a logic row whose nMOS outer edge is n_outer and whose pMOS lies above (up) or below.

    Gates share their poly between nMOS and pMOS, and every signal net gets one met1 track in
    the gap between them, where gate contacts and li from the drains land. entries maps a net to
    the x of met2 columns that land on its track. Returns the track y of every net, the pMOS
    outer edge and the pins of every net.
    """
    sign = 1 if up else -1
    wn = max(island["wn"] for island in islands)
    wp = max(island["wp"] for island in islands)
    n_gap = n_outer + sign * wn

    # pins per net: ("g" or "n" or "p", x)
    pins = {}
    for island in islands:
        centers = [LOGIC_END + 0.075 + i * LOGIC_PITCH for i in range(len(island["gates"]))]
        island["centers"] = centers
        xs = [island["x"] + 0.125] + [island["x"] + (a + b) / 2 for a, b in zip(centers, centers[1:])] \
            + [island["x"] + island["length"] - 0.125]
        island["sd"] = xs
        for net, c in zip(island["gates"], centers):
            pins.setdefault(net, []).append(("g", island["x"] + c))
        for side in ("n", "p"):
            for net, x in zip(island[side], xs):
                if net not in (None, "VSS", "VDD"):
                    pins.setdefault(net, []).append((side, x))
    spans = {}
    for net, items in pins.items():
        xs = [x for _, x in items] + list(entries.get(net, []))
        spans[net] = (min(xs), max(xs))
    order, count = assign_tracks(spans)
    track_y = {net: n_gap + sign * (GAP_MARGIN + index * TRACK_PITCH) for net, index in order.items()}
    p_gap = n_gap + sign * (2 * GAP_MARGIN + (count - 1) * TRACK_PITCH)
    p_outer = p_gap + sign * wp

    for island in islands:
        x = island["x"]
        n_y = n_gap - island["wn"] if up else n_gap
        p_y = p_gap if up else p_gap - island["wp"]
        dev.mos(cell, x, n_y, "nfet", island["wn"], 0.15, gate="none", centers=island["centers"],
                length=island["length"], skip=[i for i, net in enumerate(island["n"]) if net is None],
                poly_top=None if not up else p_y + island["wp"] + dev.ENDCAP,
                poly_bottom=None if up else p_y - dev.ENDCAP)
        dev.mos(cell, x, p_y, "pfet", island["wp"], 0.15, gate="none", centers=island["centers"],
                length=island["length"], hvt=True)
        for net, c in zip(island["gates"], island["centers"]):
            dev.gate_contact(cell, x + c, track_y[net])
            gate_pin(cell, x + c, track_y[net])
        for side, y_diff, w in (("n", n_y, island["wn"]), ("p", p_y, island["wp"])):
            rows = dev.contact_rows(w)
            low, high = y_diff + rows[0] - 0.175, y_diff + rows[-1] + 0.175
            inner = high if (side == "n") == up else low
            outer = low if (side == "n") == up else high
            for net, sx in zip(island[side], island["sd"]):
                if net is None:
                    continue
                if net in ("VSS", "VDD"):
                    to_rail(cell, sx, outer, n_rail if net == "VSS" else p_rail)
                    continue
                ends = sorted((inner, track_y[net]))
                dev.vwire(cell, lay.LI, sx, ends[0] - 0.085, ends[1] + 0.085, 0.17)
        # every signal pin of this island gets its mcon on the track
        for side in ("n", "p"):
            for net, sx in zip(island[side], island["sd"]):
                if net not in (None, "VSS", "VDD"):
                    dev.box(cell, lay.MCON, sx, track_y[net], dev.MCON, dev.MCON)
    for net, (x0, x1) in spans.items():
        track(cell, track_y[net], x0, x1)
    return track_y, p_outer, pins


def draw_sense(library):
    """Draw sawtail_sense into library.

    Returns the cell and its ports as a dict name -> (layer, x, y), in um from the cell's lower
    left corner. IN and VREF are met3 pads, the others met1; VDD and VSS are the rails across
    the full width at the top and bottom.
    """
    cell = library.new_cell("sawtail_sense")
    ports = {}

    # logic rows: hold latch, Q and DONE below, buffers and SE delay above
    y_vss_rail = 0.0
    lower = [("xhold", NAND2_1, {"A": "seta_b", "B": "holdb", "Y": "hold"}),
             ("xq", O21AI, {"A1": "setb", "A2": "holdb", "B1": "seta_b", "Y": "Q"}),
             ("xholdb", NAND2_2, {"A": "setb_b", "B": "hold", "Y": "holdb"}),
             ("xdone", BUF_2, {"A": "ready", "X": "DONE"})]
    upper = [("xseta", INVERTERS, {"A": "outa", "a": "seta", "X": "seta_b"}),
             ("xdelay", BUF_1, {"A": "SE", "X": "se_delay"}),
             ("xready", NAND2_1, {"A": "seta_b", "B": "setb_b", "Y": "ready"}),
             ("xsetb", INVERTERS, {"A": "outb", "a": "setb", "X": "setb_b"})]
    islands_low, _ = place_logic(lower, -place_logic(lower, 0.0)[1] / 2)
    islands_up, _ = place_logic(upper, -place_logic(upper, 0.0)[1] / 2)

    # nets crossing from the upper logic row to the lower one, at these columns
    crossing = {"seta_b": None, "setb_b": None, "ready": None, "setb": None}

    # pins of the upper row, to place the columns of the crossing nets
    scratch = gdstk.Cell("scratch")
    entries_up = {"outa": [X_OUTA], "SE": [X_SE_LEFT], "outb": [X_OUTB], "se_delay": [X_SE_LATE]}
    _, _, pins_up = logic_row(scratch, [dict(i) for i in islands_up], 0.0, 0, 0, False, entries_up)
    used = [X_VDD_TIE, X_OUTA, X_SE_LEFT, X_SE_LATE, X_SE_RIGHT, X_OUTB, X_VSS_TIE]
    for net in crossing:
        near = [x for _, x in pins_up[net]]
        candidates = sorted({dev.snap(x + 0.05 * step) for x in near for step in range(-12, 13)},
                            key=lambda x: min(abs(x - n) for n in near))
        for x in candidates:
            if all(abs(x - other) >= 0.5 for other in used):
                crossing[net] = x
                used.append(x)
                break
        else:
            raise RuntimeError(f"no column for {net}")
    entries_up.update({k: [v] for k, v in crossing.items()})
    entries_low = {k: [v] for k, v in crossing.items()}

    # heights of both rows from trial drawings
    n_outer_low = y_vss_rail + TAP_HEIGHT / 2 + 0.27
    _, p_outer_low, _ = logic_row(scratch, [dict(i) for i in islands_low], n_outer_low, 0, 0, True, entries_low)
    y_vdd_strap = p_outer_low + 0.27 + TAP_HEIGHT / 2
    p_outer_up = y_vdd_strap + TAP_HEIGHT / 2 + 0.27
    _, upper_bottom, _ = logic_row(scratch, [dict(i) for i in islands_up], 0.0, 0, 0, False, entries_up)
    n_outer_up = p_outer_up - upper_bottom
    y_vss_strap = n_outer_up + 0.27 + TAP_HEIGHT / 2

    tracks_up, _, _ = logic_row(cell, islands_up, n_outer_up, y_vss_strap, y_vdd_strap, False, entries_up)
    tracks_low, _, _ = logic_row(cell, islands_low, n_outer_low, y_vss_rail, y_vdd_strap, True, entries_low)
    for net, x in crossing.items():
        drop(cell, x, tracks_low[net], tracks_up[net], via_at=(tracks_low[net], tracks_up[net]))

    rail(cell, y_vss_rail, "VSS")
    rail(cell, y_vdd_strap, "VDD")
    rail(cell, y_vss_strap, "VSS")

    # reference capacitor, one finger under each REF gate of the pair and joined to it in poly,
    # sources and drains on the VSS strap below
    y_in_kick = y_vss_strap + 0.56
    y_kick = y_in_kick + dev.GATE_CONTACT_GAP + dev.LICON / 2
    kick_w = 0.7
    cap_l = 0.9
    kick_x = -PAIR_VREF - cap_l / 2 - dev.SD_END
    cap = dev.mos(cell, kick_x, y_kick, "nfet", kick_w, cap_l, gate="none",
                  centers=[x - kick_x for x in (-PAIR_VREF, PAIR_VREF)], length=-2 * kick_x)
    y_kick_mid = y_kick + kick_w / 2
    # SE runs below the capacitor, which coupled to it when it ran across the middle
    y_se = y_in_kick
    for x, _ in cap.sd:
        to_rail(cell, x, y_kick + dev.contact_rows(kick_w)[0] - 0.175, y_vss_strap)
    dev.hwire(cell, lay.MET1, -HALF_WIDTH, X_SE_RIGHT + 0.17, y_se, 0.26)
    for x in (kick_x - 0.275, 0.275 - kick_x):
        dev.rect(cell, lay.POLY, x - 0.2, y_kick - dev.ENDCAP, x + 0.2, y_kick + kick_w + dev.ENDCAP)

    # input pair, ABBA with IN outside, tail device left and boost right
    # The pair is two mirrored diffusions, so that da and db each end one of them and carry
    # equal junctions. On one diffusion da had two end strips against one shared strip of db.
    # The decision moves by about 37 mV per fF of difference between da and db (margin bench
    # at tt, extracted), so their wiring is matched too.
    y_in = y_kick + kick_w + 0.80
    in_w = 2.4
    y_vref = y_in - dev.GATE_CONTACT_GAP - dev.LICON / 2
    pair_end = PAIR_GAP / 2 + 2 * dev.SD_END + 0.28 + 2 * 0.5
    pair_left = dev.mos(cell, -pair_end, y_in, "nfet", in_w, 0.5, 2, gate=["top", "bottom"])
    pair_right = dev.mos(cell, PAIR_GAP / 2, y_in, "nfet", in_w, 0.5, 2, gate=["bottom", "top"])
    pair_sd = pair_left.sd + pair_right.sd
    pair_gates = pair_left.gates + pair_right.gates
    in_gates = [pair_left.gates[0], pair_right.gates[1]]
    y_gate_in = in_gates[0][1]
    for x in cap.poly:
        dev.rect(cell, lay.POLY, x - 0.25, y_kick + kick_w, x + 0.25, y_vref)
    for x in (-pair_end - 0.325, pair_end + 0.325):
        dev.rect(cell, lay.POLY, x - 0.25, y_in - dev.ENDCAP, x + 0.25, y_in + in_w + dev.ENDCAP)
    tail = dev.mos(cell, -TAIL_X - 0.69, y_in, "nfet", 2.0, 0.15, gate="bottom")
    boost = dev.mos(cell, TAIL_X, y_in, "nfet", in_w, 0.15, gate="none", poly_top=y_gate_in)
    dev.gate_contact(cell, boost.poly[0], y_gate_in)
    for x, y in pair_gates + tail.gates + [(boost.poly[0], y_gate_in)]:
        gate_pin(cell, x, y)
    # IN and VREF each end on a met2 column of the same length beside the pair
    track(cell, y_gate_in, -X_INPUT, in_gates[1][0])
    track(cell, y_vref, -PAIR_VREF, X_INPUT)
    track(cell, y_vref, tail.gates[0][0], X_SE_LEFT)
    track(cell, y_gate_in, boost.poly[0], X_SE_LATE)
    drop(cell, X_SE_LEFT, y_vref, y_se, via_at=(y_vref, y_se))
    drop(cell, -X_INPUT, y_in_kick, y_gate_in, via_at=(y_gate_in,))
    drop(cell, X_INPUT, y_in_kick, y_gate_in, via_at=(y_vref,))
    for x in (-X_INPUT, X_INPUT):
        dev.via2(cell, x, y_kick_mid)
    drop(cell, X_SE_LATE, tracks_up["se_delay"], y_gate_in, via_at=(tracks_up["se_delay"], y_gate_in))
    drop(cell, X_SE_LEFT, tracks_up["SE"], y_se, via_at=(tracks_up["SE"],))
    for x, y in (tail.sd[0], boost.sd[1]):
        sd_pin(cell, x, y)
        drop(cell, x, y_vss_strap, y, via_at=(y_vss_strap,))

    # channel above the input pair
    # An empty track separates IN from the drains. The tail track lies between db and da, so
    # that both see the same neighbours.
    y_db = y_gate_in + 0.92
    y_tail = y_db + 0.46
    y_da = y_tail + 0.46
    y_latch_n = y_da + 0.46
    latch_n_w = 2.0
    y_latch_n_mid = y_latch_n + latch_n_w / 2
    for (x, y), net in zip(pair_sd, ["da", "tail", "db", "db", "tail", "da"]):
        sd_pin(cell, x, y)
        target = {"da": y_da, "tail": y_tail, "db": y_db}[net]
        drop(cell, x, y, target, via_at=(target,))
    for x, y in (tail.sd[1], boost.sd[0]):
        sd_pin(cell, x, y)
        drop(cell, x, y, y_tail, via_at=(y_tail,))

    # latch, nMOS below and pMOS above on shared gates
    latch_l = 0.3
    y_outa = y_latch_n + latch_n_w + 0.40
    y_outb = y_outa + TRACK_PITCH
    y_latch_p = y_outb + 0.40
    latch_p_w = 0.5
    gates_x = [-1.455, -0.345, 0.345, 1.455]
    gate_y = [y_outb, y_outa, y_outa, y_outb]
    na_left = dev.mos(cell, -1.92, y_latch_n, "nfet", latch_n_w, latch_l, gate="none", centers=[0.465],
                      length=0.885, poly_top=y_outb)
    nb = dev.mos(cell, -0.765, y_latch_n, "nfet", latch_n_w, latch_l, gate="none", centers=[0.42, 1.11],
                 length=1.53, poly_top=y_outb)
    na_right = dev.mos(cell, 1.035, y_latch_n, "nfet", latch_n_w, latch_l, gate="none", centers=[0.42],
                       length=0.885, poly_top=y_outb)
    latch_p = dev.mos(cell, -1.92, y_latch_p, "pfet", latch_p_w, 0.15, gate="none",
                      centers=[x + 1.92 for x in gates_x], length=3.84)
    for x, y in zip(gates_x, gate_y):
        dev.rect(cell, lay.POLY, x - 0.075, y, x + 0.075, y_latch_p)
        dev.gate_contact(cell, x, y, latch_l)
        gate_pin(cell, x, y)
    for x in (-2.145, 2.145):
        dev.rect(cell, lay.POLY, x - 0.15, y_latch_n - dev.ENDCAP, x + 0.15, y_latch_p + latch_p_w + dev.ENDCAP)

    # drains: outa outside on li, outb in the middle
    li_low = y_latch_n + latch_n_w - 0.1
    li_high = y_latch_p + 0.1
    for x in (-1.795, 0.0, 1.795):
        dev.vwire(cell, lay.LI, x, li_low, li_high, 0.17)
    for x in (-1.795, 1.795):
        gate_pin(cell, x, y_outa)
    gate_pin(cell, 0.0, y_outb)
    for x, y in (na_left.sd[1], nb.sd[0], nb.sd[2], na_right.sd[0]):
        sd_pin(cell, x, y)
    drop(cell, na_left.sd[1][0], y_latch_n_mid, y_da, via_at=(y_da,))
    drop(cell, na_right.sd[0][0], y_latch_n_mid, y_da, via_at=(y_da,))
    drop(cell, nb.sd[0][0], y_latch_n_mid, y_db, via_at=(y_db,))
    drop(cell, nb.sd[2][0], y_latch_n_mid, y_db, via_at=(y_db,))
    for sign in (-1, 1):
        dev.hwire(cell, lay.MET2, sign * nb.sd[2][0], sign * pair_right.sd[0][0], y_db, 0.32)

    # resets, with SE gates tied by a poly bar below the row
    y_bar = y_latch_n_mid
    left = dev.mos(cell, -3.49, y_latch_p, "pfet", 0.42, 0.15, 2, gate="none", poly_bottom=y_bar)
    reset_tail = dev.mos(cell, -4.48, y_latch_p, "pfet", 0.42, 0.15, 1, gate="none", poly_bottom=y_bar)
    right = dev.mos(cell, 2.37, y_latch_p, "pfet", 0.42, 0.15, 2, gate="none", poly_bottom=y_bar)
    dev.rect(cell, lay.POLY, reset_tail.poly[0] - 0.075, y_bar - 0.165, left.poly[-1] + 0.075, y_bar + 0.165)
    dev.rect(cell, lay.POLY, right.poly[0] - 0.075, y_bar - 0.165, right.poly[-1] + 0.075, y_bar + 0.165)
    for x in (reset_tail.poly[0], right.poly[-1]):
        dev.gate_contact(cell, x, y_bar)
        gate_pin(cell, x, y_bar)
    track(cell, y_bar, reset_tail.poly[0], X_SE_LEFT)
    track(cell, y_bar, right.poly[-1], X_SE_RIGHT)
    drop(cell, X_SE_LEFT, y_vref, y_bar, via_at=(y_bar,))
    drop(cell, X_SE_RIGHT, y_se, y_bar, via_at=(y_se, y_bar))

    # reset drains: outa and outb through li to the gate tracks, the rest down in met2
    y_reset_bottom = y_latch_p + 0.42 / 2 - 0.175
    dev.vwire(cell, lay.LI, left.sd[2][0], y_outa - 0.085, y_reset_bottom + 0.1, 0.17)
    gate_pin(cell, left.sd[2][0], y_outa)
    dev.vwire(cell, lay.LI, right.sd[0][0], y_outb - 0.085, y_reset_bottom + 0.1, 0.17)
    gate_pin(cell, right.sd[0][0], y_outb)
    # outa and outb tracks of equal length
    track(cell, y_outa, X_OUTA, X_OUTB)
    track(cell, y_outb, X_OUTA, X_OUTB)
    drop(cell, X_OUTA, tracks_up["outa"], y_outa, via_at=(tracks_up["outa"], y_outa))
    drop(cell, X_OUTB, tracks_up["outb"], y_outb, via_at=(tracks_up["outb"], y_outb))
    for (x, y), target in ((left.sd[0], y_da), (right.sd[2], y_db), (reset_tail.sd[0], y_tail)):
        sd_pin(cell, x, y)
        drop(cell, x, y, target, via_at=(target,))
    # da and db tracks of equal length
    track(cell, y_tail, reset_tail.sd[0][0], boost.sd[0][0])
    track(cell, y_da, left.sd[0][0], right.sd[2][0])
    track(cell, y_db, left.sd[0][0], right.sd[2][0])

    # top rail and its ties
    y_vdd_rail = y_latch_p + latch_p_w + 0.27 + TAP_HEIGHT / 2
    rail(cell, y_vdd_rail, "VDD")

    # Reference switch, REF on the left and VREF on the right. Long ends keep the met3 pads of
    # its two stacks apart, and its gate reaches PRE_B's column in li below the outb track's end.
    switch = dev.mos(cell, X_SWITCH, y_latch_p, "pfet", 0.42, 0.15, gate="none", end=0.45,
                     poly_bottom=y_latch_p - dev.GATE_CONTACT_GAP - dev.LICON / 2)
    y_switch_gate = y_latch_p - dev.GATE_CONTACT_GAP - dev.LICON / 2
    dev.gate_contact(cell, switch.poly[0], y_switch_gate)
    dev.hwire(cell, lay.LI, switch.poly[0] - 0.085, X_PRE_B + 0.085, y_switch_gate, 0.17)
    dev.stack(cell, X_PRE_B, y_switch_gate)
    y_top = y_vdd_rail + RAIL_HEIGHT / 2 + 0.3
    drop(cell, X_PRE_B, y_switch_gate, y_top)
    (ref_x, switch_y), (vref_x, _) = switch.sd
    for x in (ref_x, vref_x):
        dev.stack(cell, x, switch_y, top="met3")
    # REF rises in met3 above its pad as RBL comes down above IN's, so that both cross the same tracks
    dev.vwire(cell, lay.MET3, X_INPUT, y_kick_mid, switch_y + 0.15, 0.3)
    dev.hwire(cell, lay.MET3, X_INPUT - 0.15, ref_x, switch_y, 0.3)
    strip_top = y_latch_p + 0.42 / 2 + 0.175
    for x in (latch_p.sd[1][0], latch_p.sd[3][0], left.sd[1][0], right.sd[1][0], reset_tail.sd[1][0]):
        to_rail(cell, x, strip_top - 0.1, y_vdd_rail)
    drop(cell, X_VDD_TIE, y_vdd_strap, y_vdd_rail, via_at=(y_vdd_strap, y_vdd_rail))
    drop(cell, X_VSS_TIE, y_vss_rail, y_vss_strap, via_at=(y_vss_rail, y_vss_strap))

    dev.close_gaps(cell)

    # ports
    def port(name, layer, x, y):
        label, pin = {lay.MET1: (lay.MET1_LABEL, lay.MET1_PIN), lay.MET2: (lay.MET2_LABEL, lay.MET2_PIN),
                      lay.MET3: (lay.MET3_LABEL, lay.MET3_PIN)}[layer]
        dev.label(cell, label, x, y, name, pin, size=(0.26, 0.26))
        ports[name] = (layer, x, y)

    port("IN", lay.MET3, -X_INPUT, y_kick_mid)
    port("VREF", lay.MET3, vref_x, switch_y)
    port("PRE_B", lay.MET2, X_PRE_B, y_top - 0.15)
    port("SE", lay.MET1, -HALF_WIDTH + 0.2, y_se)
    port("Q", lay.MET1, min(drains(islands_low, "Q")), tracks_low["Q"])
    port("DONE", lay.MET1, max(drains(islands_low, "DONE")), tracks_low["DONE"])
    port("VDD", lay.MET1, 0.0, y_vdd_rail)
    port("VSS", lay.MET1, 0.0, y_vss_rail)

    # lower left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    dx, dy = HALF_WIDTH, -y0
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for text in cell.labels:
        text.origin = (dev.snap(text.origin[0] + dx), dev.snap(text.origin[1] + dy))
    ports = {name: (layer, dev.snap(x + dx), dev.snap(y + dy)) for name, (layer, x, y) in ports.items()}
    return cell, ports


def drains(islands, net):
    """x of every source or drain of net in a drawn logic row."""
    return [x for island in islands for side in ("n", "p")
            for name, x in zip(island[side], island["sd"]) if name == net]


def main(outdir):
    library = gdstk.Library("sawtail_sense", unit=1e-6, precision=1e-9)
    cell, ports = draw_sense(library)
    Path(outdir).mkdir(parents=True, exist_ok=True)
    library.write_gds(Path(outdir) / "sawtail_sense.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sawtail_sense {x1 - x0:.3f} x {y1 - y0:.3f} um")
    for name, (layer, x, y) in ports.items():
        print(f"{name:5s} {layer} {x:.3f} {y:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
