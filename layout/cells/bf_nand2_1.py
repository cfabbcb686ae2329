# ----------------------------------------------------------------------------
# bf_nand2_1.py  two-input NAND, drive 1
# ----------------------------------------------------------------------------

from layout import cmos
from layout.primitives import Drawing

NAME = "bf_nand2_1"
PORTS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

WN = 0.84
WP = 1.12

# A takes the gate next to the output, as in the kit's NAND2, so it is the
# faster input. Both pads sit on the lowest gate track, clear of the output jog.
PAD_TRACK = 4
JOG_TRACK = 6


def draw(template):
    drawing = Drawing(NAME, template)
    stage = cmos.Stage("nand2", ["B", "A"], "Y", WN, WP,
                       pads=[(PAD_TRACK, "pin"), (PAD_TRACK, "pin")], jog=JOG_TRACK)
    cmos.frame(drawing, stage.width(drawing))
    placed = stage.draw(drawing, 0)

    drawing.pin("Metal1", "B", placed["pads"][0][3])
    drawing.pin("Metal1", "A", placed["pads"][1][3])
    drawing.pin("Metal1", "Y", placed["out_box"])
    return drawing
