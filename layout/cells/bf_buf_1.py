# ----------------------------------------------------------------------------
# bf_buf_1.py  buffer, drive 1
# ----------------------------------------------------------------------------

from layout import cmos
from layout.cmos import Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_buf_1"
PORTS = {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 4

# Output stage on the left, input stage on the right, one shared supply
# column. The supply column is widened so that the mid and A pads, on the two
# gate tracks, keep Gat.b and M1.b diagonally.
FIRST = (0.50, 0.75)
SECOND = (0.74, 1.12)
SUPPLY_SPACE = 0.185
MID_TRACK, A_TRACK = 3, 4
X_TRACK = 0
PIN_WIDTH = 0.21


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    cmos.frame(drawing, SITES * t.site_width)

    column = cmos.end_column(drawing)
    strap = (PIN_WIDTH, round(cmos.track_x(drawing, X_TRACK) - column, 6))
    strip = Strip([Col("X", "X", strap=strap), Gate("mid", "mid", *SECOND),
                   Col("VSS", "VDD", space=SUPPLY_SPACE), Gate("A", "A", *FIRST), Col("mid", "mid")], x0=column)
    strip.draw(drawing)

    # pads beside their fingers, on the side of the supply column
    reach = rules["Gat.a"] / 2 + rules["Cnt.a"] / 2 + rules["Cnt.d"]
    mid_box = cmos.gate_pad(drawing, strip.x(1), round(strip.x(1) + reach, 6), MID_TRACK, "mid")
    a_box = cmos.gate_pad(drawing, strip.x(3), round(strip.x(3) - reach, 6), A_TRACK, "A")

    # outputs across the gap, mid back to its pad on the lower gate track
    x_low, x_high = strip.strap(0, "n"), strip.strap(0, "p")
    x_box = drawing.rect("Metal1", x_low[0], x_low[1], x_high[2], x_high[3], "X")
    mid_low, mid_high = strip.strap(4, "n"), strip.strap(4, "p")
    drawing.rect("Metal1", mid_low[0], mid_low[1], mid_high[2], mid_high[3], "mid")
    y = t.track_y(MID_TRACK)
    cmos.m1(drawing, "mid", [((mid_box[0] + mid_box[2]) / 2, y), (strip.x(4), y)])

    drawing.pin("Metal1", "A", a_box)
    drawing.pin("Metal1", "X", x_box)
    return drawing
