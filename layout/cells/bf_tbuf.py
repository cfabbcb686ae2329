# ----------------------------------------------------------------------------
# bf_tbuf.py  tri-state routing buffer
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.cmos import Break, Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_tbuf"
PORTS = {"A": "INPUT", "OE": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 7

# The output stage is a clocked inverter of AN whose inner devices, next to Z,
# are gated by OE and OEB, so Z floats while OE is low. Its split gate takes OE
# and OEB on poly bars that pass under the Z strap: OE joins the finger of the
# enable inverter beyond Z, OEB lands on a pad beside the OEB column.
DATA = (0.60, 0.90)
OUTPUT = (0.84, 1.20)
ENABLE = (0.50, 0.75)
SUPPLY_SPACE = 0.075     # A pad and AN pad apart diagonally
NODE_SPACE = 0.045       # AN pad clear of the split finger
BREAK_SPACE = 0.075      # OEB pad clear of the Z strap and the enable finger
LOW, HIGH = 3, 4
OE_TRACK = 6             # Metal2 track under the OE pad, beyond the enable finger
PIN_WIDTH = 0.21


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    width = SITES * t.site_width
    cmos.frame(drawing, width)

    column = cmos.end_column(drawing)
    wide = (PIN_WIDTH, 0.0)
    strip = Strip([Col("AN", "AN"), Gate("A", "A", *DATA), Col("VSS", "VDD", space=SUPPLY_SPACE),
                   Gate("AN", "AN", *OUTPUT), Col(space=NODE_SPACE), Gate("OE", "OEB", *OUTPUT),
                   Col("Z", "Z", strap=wide), Break(space=BREAK_SPACE),
                   Col("OEB", "OEB"), Gate("OE", "OE", *ENABLE), Col("VSS", "VDD")], x0=column)
    strip.draw(drawing)
    x = strip.x
    reach = rules["Gat.a"] / 2 + rules["Cnt.a"] / 2 + rules["Cnt.d"]

    # crossings of the gap
    for index, net in ((0, "AN"), (6, "Z"), (8, "OEB")):
        low, high = strip.strap(index, "n"), strip.strap(index, "p")
        box = drawing.rect("Metal1", low[0], low[1], high[2], high[3], net)
        if net == "Z":
            z_box = box

    # data input and AN
    a_box = cmos.gate_pad(drawing, x(1), round(x(1) + reach, 6), HIGH, "A")
    an_pad = cmos.gate_pad(drawing, x(3), x(3), LOW, "AN")
    y = t.track_y(LOW)
    cmos.m1(drawing, "AN", [(x(0), y), ((an_pad[0] + an_pad[2]) / 2, y)])

    # split gate: OE on a bar to the enable finger, OEB on a bar to its pad
    # the pad stays M1.b / 2 inside the side and still holds a landing on the track
    oe_pad_x = round(width - rules["M1.b"] / 2 - t.pad_width / 2, 6)
    if abs(cmos.track_x(drawing, OE_TRACK) - oe_pad_x) > t.pad_width / 2 - rules["V1.a"] / 2 - rules["V1.c"]:
        raise prim.LayoutError(f"{NAME}: the OE pad holds no landing on track {OE_TRACK}")
    oe_box = cmos.gate_pad(drawing, x(5), oe_pad_x, LOW, "OE", band="n")
    oeb_pad_x = round(x(6) + PIN_WIDTH / 2 + rules["M1.b"] + t.pad_width / 2, 6)
    oeb_box = cmos.gate_pad(drawing, x(5), oeb_pad_x, HIGH, "OEB", band="p")
    strap = strip.strap(8, "p")
    drawing.rect("Metal1", oeb_box[0], oeb_box[1], strap[2], oeb_box[3], "OEB")

    drawing.pin("Metal1", "A", a_box)
    drawing.pin("Metal1", "OE", oe_box)
    drawing.pin("Metal1", "Z", z_box)
    return drawing
