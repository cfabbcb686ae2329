# ----------------------------------------------------------------------------
# bf_inv_1.py  inverter, drive 1
# ----------------------------------------------------------------------------

from layout import cmos
from layout.cmos import Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_inv_1"
PORTS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 3

WN = 0.74
WP = 1.12
PAD_TRACK = 3

# Y sits on Metal2 track 2 and the A pad over the supply column on track 1.
Y_TRACK, A_TRACK = 2, 1
PIN_WIDTH = 0.21


def draw(template):
    drawing = Drawing(NAME, template)
    width = SITES * template.site_width
    cmos.frame(drawing, width)

    y_x = cmos.track_x(drawing, Y_TRACK)
    column = cmos.end_column(drawing, width)
    strap = (PIN_WIDTH, round(y_x - column, 6))
    strip = Strip([Col("VSS", "VDD"), Gate("A", "A", WN, WP), Col("Y", "Y", strap=strap)],
                  x0=round(column - template.contacted_pitch, 6))
    strip.draw(drawing)

    a_box = cmos.gate_pad(drawing, strip.x(1), cmos.track_x(drawing, A_TRACK), PAD_TRACK, "A")
    low, high = strip.strap(2, "n"), strip.strap(2, "p")
    y_box = drawing.rect("Metal1", low[0], low[1], high[2], high[3], "Y")

    drawing.pin("Metal1", "A", a_box)
    drawing.pin("Metal1", "Y", y_box)
    return drawing
