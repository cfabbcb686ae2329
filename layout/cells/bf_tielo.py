# ----------------------------------------------------------------------------
# bf_tielo.py  tie-low cell
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_tielo"
PORTS = {"L": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

WN = 0.60
WP = 0.30

HOLD_TRACK = 6
PIN_TRACK = 4

# The diode-connected PMOS holds its gate node near VDD, and that node turns on
# the NMOS that drives L. The gates that L feeds never connect to a rail directly.
STAGE = cmos.Stage("inv", ["hold"], None, WN, WP, pads=[(HOLD_TRACK, "jumper")],
                   plan={"n": ["VSS", "L"], "p": ["VDD", "hold"]})


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    cmos.frame(drawing, STAGE.width(drawing))
    placed = STAGE.draw(drawing, 0)
    x = placed["columns"][1]
    half = rules["Cnt.a"] / 2

    # hold node, drain to gate
    p_box = placed["pmos"]["strips"][1]
    y = t.track_y(HOLD_TRACK)
    prim.wire(drawing, "Metal1", [(placed["gates"][0], y), (x, y), (x, p_box[3] - half)],
              rules["Cnt.a"], "hold")

    # output strip up to the pin track
    n_box = placed["nmos"]["strips"][1]
    out_box = drawing.rect("Metal1", x - half, n_box[1], x + half, t.track_y(PIN_TRACK) + half, "L")
    drawing.pin("Metal1", "L", out_box)
    return drawing
