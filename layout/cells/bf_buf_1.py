# ----------------------------------------------------------------------------
# bf_buf_1.py  buffer, drive 1
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_buf_1"
PORTS = {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

A_TRACK = 4
MID_TRACK = 6

# The first stage draws no source column, and its diffusion stops where the wider
# diffusion of the second stage overlaps it. The rail contacts of the second
# stage serve both stages and save a site.
FIRST = cmos.Stage("inv", ["A"], None, 0.50, 0.75, pads=[(A_TRACK, "pin")],
                   plan={"n": ["mid", None], "p": ["mid", None]})
SECOND = cmos.Stage("inv", ["mid"], "X", 0.74, 1.12, pads=[(MID_TRACK, "pin")])


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules

    # stages on one shared rail column
    columns, _ = FIRST.columns(t, rules, 0)
    offset = round(columns[-1] - columns[0], 6)
    cmos.frame(drawing, cmos.sites(drawing, offset + SECOND.width(drawing)))
    first = FIRST.draw(drawing, 0)
    second = SECOND.draw(drawing, offset)

    # mid node to the second gate
    x = first["columns"][0]
    half = rules["Cnt.a"] / 2
    n_box = first["nmos"]["strips"][0]
    p_box = first["pmos"]["strips"][0]
    drawing.rect("Metal1", x - half, n_box[1], x + half, p_box[3], "mid")
    y = t.track_y(MID_TRACK)
    prim.wire(drawing, "Metal1", [(x, y), (second["gates"][0], y)], rules["Cnt.a"], "mid")

    drawing.pin("Metal1", "A", first["pads"][0][3])
    drawing.pin("Metal1", "X", second["out_box"])
    return drawing
