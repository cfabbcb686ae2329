# ----------------------------------------------------------------------------
# bf_tiehi.py  tie-high cell
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_tiehi"
PORTS = {"H": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

WN = 0.30
WP = 0.84

HOLD_TRACK = 4
PIN_TRACK = 6

# The diode-connected NMOS holds its gate node near VSS, and that node turns on
# the PMOS that drives H. The gates that H feeds never connect to a rail directly.
STAGE = cmos.Stage("inv", ["hold"], None, WN, WP, pads=[(HOLD_TRACK, "jumper")],
                   plan={"n": ["VSS", "hold"], "p": ["VDD", "H"]})


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    cmos.frame(drawing, STAGE.width(drawing))
    placed = STAGE.draw(drawing, 0)
    x = placed["columns"][1]
    half = rules["Cnt.a"] / 2

    # hold node, drain to gate
    n_box = placed["nmos"]["strips"][1]
    y = t.track_y(HOLD_TRACK)
    prim.wire(drawing, "Metal1", [(placed["gates"][0], y), (x, y), (x, n_box[1] + half)],
              rules["Cnt.a"], "hold")

    # output strip down to the pin track
    p_box = placed["pmos"]["strips"][1]
    out_box = drawing.rect("Metal1", x - half, t.track_y(PIN_TRACK) - half, x + half, p_box[3], "H")
    drawing.pin("Metal1", "H", out_box)
    return drawing
