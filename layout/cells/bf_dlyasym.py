# ----------------------------------------------------------------------------
# bf_dlyasym.py  asymmetric delay line, six stages rising, two falling
# ----------------------------------------------------------------------------

from dataclasses import replace

from layout import cmos
from layout import primitives as prim
from layout.cmos import Break, Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_dlyasym"
PORTS = {"A": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

# Stage 1 makes AB for the side inputs; stages 3 to 6 are held reset by A low.
# Each island takes its chain input on the left and hands its output to the
# next island on track 4. Side-input pads sit on track 3 and reach A and AB on
# two Metal2 lines over the bands.
LOW, HIGH = 3, 4
A_LINE, AB_LINE = 1, 5
PAD_SPACE = 0.05         # side pad beside its finger keeps Gat.b to the chain finger
INPUT_SPACE = 0.185      # A and AB pads of stage 1 and 2 apart diagonally
PIN_WIDTH = 0.21

ITEMS = [
    # stages 1 and 2
    Col("AB", "AB", strap=(PIN_WIDTH, 0.0)), Gate("A", "A", 0.50, 0.75),
    Col("VSS", "VDD", space=INPUT_SPACE), Gate("AB", "AB", 0.40, 0.60), Col("y2", "y2"),
    Break(),
    # stage 3
    Col("VSS", "VDD"), Gate("y2", "y2", 0.60, 0.60), Col(None, "y3", space=PAD_SPACE),
    Gate("A", "A", 0.60, 0.60), Col("y3", "VDD"),
    Break(),
    # stage 4
    Col("VSS", "VDD"), Gate("y3", "y3", 0.40, 1.20), Col("y4", None), Gate("AB", "AB", 0.40, 1.20),
    Col("VSS", "y4"),
    Break(),
    # stage 5
    Col("VSS", "VDD"), Gate("y4", "y4", 0.60, 0.60), Col(None, "y5", space=PAD_SPACE),
    Gate("A", "A", 0.60, 0.60), Col("y5", "VDD"),
    Break(),
    # stage 6
    Col("VSS", "VDD"), Gate("y5", "y5", 0.30, 1.20), Col("Z", None, strap=(PIN_WIDTH, 0.0)),
    Gate("AB", "AB", 0.30, 1.20), Col("VSS", "Z", strap=(PIN_WIDTH, 0.0)),
]

Z_COLUMN = 26

# (first item of the island, chain input net, output net, side net, kind)
ISLANDS = [(6, "y2", "y3", "A", "nand"), (12, "y3", "y4", "AB", "nor"),
           (18, "y4", "y5", "A", "nand"), (24, "y5", "Z", "AB", "nor")]


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    column = cmos.end_column(drawing)

    # the NMOS strap of Z moves onto the nearest Metal2 track, where its contacts allow
    items = list(ITEMS)
    z = Strip(items, x0=column).place(t, rules)[0][Z_COLUMN]
    track = cmos.track_x(drawing, round(z / t.site_width - 0.5))
    items[Z_COLUMN] = replace(items[Z_COLUMN], strap=(PIN_WIDTH, round(track - z, 6)))
    strip = Strip(items, x0=column)
    right = strip.bounds(t, rules)[1] + t.activ_side_margin
    cmos.frame(drawing, cmos.sites(drawing, right))
    strip.draw(drawing)
    x = strip.x
    reach = rules["Gat.a"] / 2 + rules["Cnt.a"] / 2 + rules["Cnt.d"]
    half = rules["M1.a"] / 2
    low_y, high_y = t.track_y(LOW), t.track_y(HIGH)
    side_pads = {"A": [], "AB": []}

    # stages 1 and 2
    low, high = strip.strap(0, "n"), strip.strap(0, "p")
    drawing.rect("Metal1", low[0], low[1], high[2], high[3], "AB")
    side_pads["AB"].append((x(0), t.track_y(AB_LINE)))
    a_box = cmos.gate_pad(drawing, x(1), round(x(1) + reach, 6), LOW, "A")
    side_pads["A"].append((round(x(1) + reach, 6), low_y))
    ab_x = round(x(3) - reach, 6)
    cmos.gate_pad(drawing, x(3), ab_x, HIGH, "AB")
    side_pads["AB"].append((ab_x, high_y))
    low, high = strip.strap(4, "n"), strip.strap(4, "p")
    drawing.rect("Metal1", low[0], low[1], high[2], high[3], "y2")
    chain_from = x(4)

    # stages 3 to 6
    for first, chain, output, side, kind in ISLANDS:
        pad_x = round(x(first + 1) - reach, 6)
        pad = cmos.gate_pad(drawing, x(first + 1), pad_x, HIGH, chain)
        cmos.m1(drawing, chain, [(chain_from, high_y), ((pad[0] + pad[2]) / 2, high_y)])

        # output: NMOS drain at the far column of a NAND, the middle of a NOR
        n_index, p_index = (first + 4, first + 2) if kind == "nand" else (first + 2, first + 4)
        n_strap, p_strap = strip.strap(n_index, "n"), strip.strap(p_index, "p")
        drawing.rect("Metal1", n_strap[0], n_strap[1], n_strap[2], high_y + half, output)
        drawing.rect("Metal1", p_strap[0], high_y - half, p_strap[2], p_strap[3], output)
        left, right_edge = sorted((x(n_index), x(p_index)))
        drawing.rect("Metal1", left - half, high_y - half, right_edge + half, high_y + half, output)
        chain_from = min(x(n_index), x(p_index))
        if output == "Z":
            z_boxes = (n_strap, p_strap)

        # side input beside its finger, away from the output crossing
        gate = first + 3
        side_x = round(x(gate) - reach, 6) if kind == "nand" else round(x(gate) + reach, 6)
        cmos.gate_pad(drawing, x(gate), side_x, LOW, side)
        side_pads[side].append((side_x, low_y))

    # A and AB lines on Metal2, with drops to the side pads
    lines = {"A": t.track_y(A_LINE), "AB": t.track_y(AB_LINE)}
    for net, pads in side_pads.items():
        y = lines[net]
        xs = [px for px, _ in pads]
        cmos.m2(drawing, net, [(min(xs), y), (max(xs), y)])
        for px, py in pads:
            if abs(py - y) > 1e-9:
                cmos.m2(drawing, net, [(px, y), (px, py)])
                prim.via(drawing, 1, px, py, net, lower_long="y", upper_long="y")
            else:
                prim.via(drawing, 1, px, py, net, lower_long="y", upper_long="x")

    drawing.pin("Metal1", "A", a_box)
    for box in z_boxes:
        drawing.pin("Metal1", "Z", box)
    return drawing
