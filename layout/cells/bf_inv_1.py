# ----------------------------------------------------------------------------
# bf_inv_1.py  inverter, drive 1
# ----------------------------------------------------------------------------

from layout import cmos
from layout.primitives import Drawing

NAME = "bf_inv_1"
PORTS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

WN = 0.74
WP = 1.12


def draw(template):
    drawing = Drawing(NAME, template)
    stage = cmos.Stage("inv", ["A"], "Y", WN, WP, pads=[(5, "pin")])
    width = stage.width(drawing)
    cmos.frame(drawing, width)
    placed = stage.draw(drawing, 0)

    drawing.pin("Metal1", "A", placed["pads"][0][3])
    drawing.pin("Metal1", "Y", placed["out_box"])
    return drawing
