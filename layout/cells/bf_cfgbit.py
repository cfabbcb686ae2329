# ----------------------------------------------------------------------------
# bf_cfgbit.py  configuration bit with write and read gates
# ----------------------------------------------------------------------------

import gdstk

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_cfgbit"
PORTS = {"WL": "INPUT", "BL": "INPUT", "RWL": "INPUT", "RBL": "OUTPUT TRISTATE",
         "Q": "OUTPUT", "QB": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

SITES = 20
STORAGE_LABEL = (2.10, 5)      # x and track of the S label on its Metal1 wire

# --- devices -------------------------------------------------------------------
# Four diffusion islands, left to right. A column is (x, N net, P net), with None
# for an uncontacted stack node. A gate is (x, N net, P net). Columns joined
# through the gap on Metal1 sit 0.37 um from their gates, supply columns 0.28 um.

ISLANDS = [
    {"wn": 0.40, "wp": 0.60,
     "columns": [(0.72, "BL", "BL"), (1.50, "S", "S"), (2.07, None, None),
                 (2.55, "VSS", "VDD"), (3.20, "SB", "SB")],
     "gates":   [(1.09, "WL", "WLB"), (1.87, "WLB", "WL"), (2.27, "SB", "SB"), (2.83, "S", "S")]},
    {"wn": 0.40, "wp": 0.60,
     "columns": [(3.75, "WLB", "WLB"), (4.40, "VSS", "VDD"), (5.05, "RWLB", "RWLB")],
     "gates":   [(4.12, "WL", "WL"), (4.68, "RWL", "RWL")]},
    {"wn": 0.50, "wp": 0.75,
     "columns": [(5.60, "QB", "QB"), (6.25, "VSS", "VDD")],
     "gates":   [(5.97, "Q", "Q")]},
    {"wn": 0.50, "wp": 0.75,
     "columns": [(6.80, "Q", "Q"), (7.45, "VSS", "VDD"), (8.10, "RD", "RD"), (8.88, "RBL", "RBL")],
     "gates":   [(7.17, "SB", "SB"), (7.73, "SB", "SB"), (8.51, "RWL", "RWLB")]},
]

# --- gate contacts -------------------------------------------------------------
# (x, track, net, via x or None, pad growth): a contact with no via is a bare
# jumper that a Metal1 wire reaches. The write and read gates sit 0.37 um from
# the bit lines, so their vias move 0.04 um inboard to keep Mn.b to BL and RBL.

CONTACTS = [
    (1.09, 3, "WL",   None, 0),
    (1.09, 6, "WLB",  1.13, +1),
    (1.87, 4, "WLB",  1.87, -1),
    (1.87, 8, "WL",   1.87, -1),
    (2.27, 6, "SB",   None, 0),
    (2.83, 5, "S",    None, 0),
    (4.12, 8, "WL",   4.12, -1),
    (4.68, 3, "RWL",  4.68, +1),
    (5.97, 4, "Q",    None, 0),
    (7.17, 5, "SB",   None, 0),
    (7.73, 5, "SB",   7.73, 0),
    (8.51, 3, "RWL",  8.47, +1),
    (8.51, 7, "RWLB", 8.47, -1),
]

# --- wiring --------------------------------------------------------------------
# Metal1 in the gap between the bands, (net, track, x from, x to)

GAP_WIRES = [
    ("WL", 3, 0.25, 1.09),
    ("S",  5, 1.50, 2.83),
    ("SB", 6, 2.27, 3.20),
    ("Q",  4, 5.97, 6.80),
    ("SB", 5, 7.17, 7.73),
]

# Metal2 paths (net, points), points as (x, track)
METAL2_PATHS = [
    ("WLB",  [(1.13, 6), (3.75, 6)]),
    ("WLB",  [(1.87, 4), (1.87, 6)]),
    ("SB",   [(3.20, 5), (7.73, 5)]),
    ("RWLB", [(5.05, 7), (8.47, 7)]),
]

# Via1 onto a joined column, (net, x, track)
COLUMN_VIAS = [
    ("SB",   3.20, 5),
    ("WLB",  3.75, 6),
    ("RWLB", 5.05, 7),
]

# word-line drops from Metal3 to a Via1, (net, x, track)
WORD_DROPS = [
    ("WL",  0.25, 3),
    ("WL",  1.87, 8),
    ("WL",  4.12, 8),
    ("RWL", 4.68, 3),
    ("RWL", 8.47, 3),
]

# Via1 of a drop that lands on Metal1 rather than on a gate contact. The WL
# contact of the write gate cannot take its own drop past the WLB via above it,
# so WL comes down outside BL and runs under the line on Metal1.
LANDING_VIAS = [
    ("WL", 0.25, 3),
]

# Metal1 between BL and the S join, (net, x, bottom, top, width). Without it a
# 50 ps BL edge moved S by 17 mV at ss through 0.1 fF of wiring.
SHIELDS = [
    ("VSS", 1.09, 0.00, 1.16,  0.16),
    ("VDD", 1.13, 3.20, 5.04,  0.21),
]

DROP_OVERRUN   = 0.08     # Metal2 of a word-line drop past its Via1
BIT_LINE_REACH = 0.40     # Metal1 that the bit-line columns run into the gap, for M1.d


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    width = round(SITES * t.site_width, 6)
    cmos.frame(drawing, width)

    bit_lines = {"BL": t.bit_line_offsets["BL"], "RBL": round(width - t.bit_line_offsets["RBL"], 6)}
    joined = draw_islands(drawing, bit_lines)
    draw_contacts(drawing)

    # gap wiring on Metal1
    wire_width = rules["Cnt.a"]
    for net, track, x0, x1 in GAP_WIRES:
        y = t.track_y(track)
        prim.wire(drawing, "Metal1", [(x0, y), (x1, y)], wire_width, net)

    # Metal2 paths and their vias onto joined columns
    for net, points in METAL2_PATHS:
        path = [(x, t.track_y(track)) for x, track in points]
        prim.wire(drawing, "Metal2", path, rules["Mn.a"], net)
    for net, x, track in COLUMN_VIAS:
        prim.via(drawing, 1, x, t.track_y(track), net)

    draw_word_lines(drawing, width)
    draw_bit_lines(drawing, bit_lines, joined)

    # storage node label for benches, Metal1 text only
    x, track = STORAGE_LABEL
    number, texttype = drawing.layers["Metal1.text"]
    drawing.cell.add(gdstk.Label("S", (x, t.track_y(track)), layer=number, texttype=texttype))
    drawing.labels.append(("Metal1", "S", x, t.track_y(track)))

    drawing.pin("Metal1", "Q", joined["Q"])
    drawing.pin("Metal1", "QB", joined["QB"])
    return drawing


# --- islands ---------------------------------------------------------------------

def draw_islands(drawing, bit_lines):
    """Devices, gate poly, rail straps and column joins; returns each joined column's Metal1."""
    t, rules = drawing.template, drawing.rules
    strap = rules["Cnt.a"] / 2
    bottom, top = t.nmos_bottom - rules["Gat.c"], t.pmos_top + rules["Gat.c"]
    reach = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    contacts = {(x, track) for x, track, *_ in CONTACTS}
    joined = {}

    for island in ISLANDS:
        xs = [x for x, _, _ in island["columns"]]
        gates = [x for x, _, _ in island["gates"]]
        nmos = prim.mos(drawing, "sg13_lv_nmos", gates, xs, t.nmos_bottom, island["wn"],
                        [n for _, n, _ in island["columns"]])
        pmos = prim.mos(drawing, "sg13_lv_pmos", gates, xs, t.pmos_top - island["wp"], island["wp"],
                        [p for _, _, p in island["columns"]])
        if nmos["activ"][3] > t.nmos_top + 1e-9 or pmos["activ"][1] < t.pmos_bottom - 1e-9:
            raise prim.LayoutError(f"{drawing.name}: devices at {xs[0]} leave their bands")

        # gate poly, split where the N and P gates differ
        for x, n_net, p_net in island["gates"]:
            tracks = sorted(track for cx, track in contacts if abs(cx - x) < 1e-9)
            if n_net == p_net:
                prim.gate_bar(drawing, x, bottom, top)
            else:
                prim.gate_bar(drawing, x, bottom, t.track_y(tracks[0]) + reach)
                prim.gate_bar(drawing, x, t.track_y(tracks[-1]) - reach, top)

        # rails, joins and bit-line columns
        for (x, n_net, p_net), n_box, p_box in zip(island["columns"], nmos["strips"], pmos["strips"]):
            if n_net is None:
                continue
            if n_net == "VSS":
                drawing.rect("Metal1", x - strap, 0, x + strap, n_box[3], "VSS")
                drawing.rect("Metal1", x - strap, p_box[1], x + strap, t.bit_pitch, "VDD")
            elif n_net in bit_lines:
                low = drawing.rect("Metal1", x - strap, n_box[1], x + strap, n_box[3] + BIT_LINE_REACH, n_net)
                high = drawing.rect("Metal1", x - strap, p_box[1] - BIT_LINE_REACH, x + strap, p_box[3], n_net)
                joined[n_net] = (low, high)
            else:
                joined[n_net] = drawing.rect("Metal1", x - strap, n_box[1], x + strap, p_box[3], n_net)
    return joined


def draw_contacts(drawing):
    t, rules = drawing.template, drawing.rules
    half = rules["Cnt.a"] / 2
    for x, track, net, via_x, grow in CONTACTS:
        y = t.track_y(track)
        prim.contact(drawing, x, y, on="GatPoly", metal=False)
        if via_x is None:
            drawing.rect("Metal1", x - half, y - half - rules["M1.c1"], x + half, y + half + rules["M1.c1"], net)
            continue

        # pad of area M1.d around the contact and its via, grown away from the wiring
        cover = rules["V1.a"] / 2 + rules["V1.c"]
        near = rules["V1.a"] / 2 + rules["V1.c1"]
        height = prim.snap(max(rules["M1.d"] / (2 * cover), 2 * near) + rules["grid"], rules["grid"])
        left, right = min(x - half, via_x - cover), max(x + half, via_x + cover)
        if grow > 0:
            low, high = y - near, y - near + height
        elif grow < 0:
            low, high = y + near - height, y + near
        else:
            low, high = y - near, y + near
        drawing.rect("Metal1", left, low, right, high, net)
        prim.via(drawing, 1, via_x, y, net, lower_long="y", upper_long="y")


# --- configuration lines -------------------------------------------------------------

def draw_word_lines(drawing, width):
    t, rules = drawing.template, drawing.rules
    inset = t.config_pin_inset
    half = rules["Mn.a"] / 2
    for net, track in t.word_line_tracks.items():
        y = t.track_y(track)
        box = drawing.rect(t.word_line_layer, inset, y - half, width - inset, y + half, net)
        drawing.pin(t.word_line_layer, net, box)

    # Via2 down each drop, then Metal2 to the contact's Via1. A short drop is run
    # on past its Via1 cover, because the two covers alone fall just short of M2.d.
    for net, x, track in WORD_DROPS:
        line_y = t.track_y(t.word_line_tracks[net])
        prim.via(drawing, 2, x, line_y, net, lower_long="y", upper_long="x")
        y = t.track_y(track)
        end = y + DROP_OVERRUN if y > line_y else y - DROP_OVERRUN
        prim.wire(drawing, "Metal2", [(x, line_y), (x, end)], rules["Mn.a"], net)

    for net, x, track in LANDING_VIAS:
        prim.via(drawing, 1, x, t.track_y(track), net, lower_long="y", upper_long="y")
    for net, x, bottom, top, shield_width in SHIELDS:
        drawing.rect("Metal1", x - shield_width / 2, bottom, x + shield_width / 2, top, net)


def draw_bit_lines(drawing, bit_lines, joined):
    t, rules = drawing.template, drawing.rules
    inset = t.config_pin_inset
    half = rules["Mn.a"] / 2
    for net, x in bit_lines.items():
        box = drawing.rect(t.bit_line_layer, x - half, inset, x + half, t.bit_pitch - inset, net)
        drawing.pin(t.bit_line_layer, net, box)

        # one Via1 on each band's column; the line itself joins N and P
        low, high = joined[net]
        if abs((low[0] + low[2]) / 2 - x) > 1e-6:
            raise prim.LayoutError(f"{drawing.name}: the {net} column is not under its line at {x}")
        cover = rules["V1.a"] / 2 + rules["V1.c1"]
        for y in (low[3] - cover, high[1] + cover):
            prim.via(drawing, 1, x, y, net, lower_long="y", upper_long="y")
