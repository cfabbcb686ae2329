# ----------------------------------------------------------------------------
# bf_nand2_1.py  two-input NAND, drive 1
# ----------------------------------------------------------------------------

from layout import cmos
from layout.cmos import Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_nand2_1"
PORTS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 4

WN = 0.74
WP = 1.12

# A takes the NMOS next to Y, as in the kit's NAND2, so it is the faster input.
# The shared PMOS drain sits between the gates, widened so that the A pad
# clears the B finger by Gat.b.
PAD_TRACK = 3
JOG_TRACK = 4
Y_TRACK, A_TRACK = 0, 1
B_PAD_X = 1.22
PIN_WIDTH = 0.21
DRAIN_SPACE = 0.055


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    cmos.frame(drawing, SITES * t.site_width)

    column = cmos.end_column(drawing)
    strap = (PIN_WIDTH, round(cmos.track_x(drawing, Y_TRACK) - column, 6))
    strip = Strip([Col("Y", "VDD", strap=strap), Gate("A", "A", WN, WP), Col(None, "Y", space=DRAIN_SPACE),
                   Gate("B", "B", WN, WP), Col("VSS", "VDD")], x0=column)
    strip.draw(drawing)

    a_box = cmos.gate_pad(drawing, strip.x(1), cmos.track_x(drawing, A_TRACK), PAD_TRACK, "A")
    b_box = cmos.gate_pad(drawing, strip.x(3), B_PAD_X, PAD_TRACK, "B")

    # Y from the NMOS drain up to the jog, across to the PMOS drain
    low, high = strip.strap(0, "n"), strip.strap(2, "p")
    half = rules["M1.a"] / 2
    jog = t.track_y(JOG_TRACK)
    y_box = drawing.rect("Metal1", low[0], low[1], low[2], jog + half, "Y")
    drawing.rect("Metal1", low[0], jog - half, high[2], jog + half, "Y")
    drawing.rect("Metal1", high[0], jog - half, high[2], high[3], "Y")

    drawing.pin("Metal1", "A", a_box)
    drawing.pin("Metal1", "B", b_box)
    drawing.pin("Metal1", "Y", y_box)
    return drawing
