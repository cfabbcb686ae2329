# ----------------------------------------------------------------------------
# bf_tbuf.py  tri-state routing buffer
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_tbuf"
PORTS = {"A": "INPUT", "OE": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

OE_TRACK = 4
OEB_TRACK = 6
CHAIN_TRACK = 5

# The output stage is a clocked inverter of AN: its inner devices, next to Z,
# are gated by OE and OEB, so Z floats while OE is low.
STAGES = [
    cmos.Stage("inv", ["OE"], "OEB", 0.50, 0.75, pads=[(OE_TRACK, "via")]),
    cmos.Stage("inv", ["A"], "AN", 0.60, 0.90, pads=[(CHAIN_TRACK, "pin")]),
    cmos.Stage("tristate", ["AN", ("OE", "OEB")], "Z", 1.00, 1.50,
               pads=[(CHAIN_TRACK, "jumper"), ((OE_TRACK, "via"), (OEB_TRACK, "via"))]),
]


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules

    placed = cmos.row_of_stages(drawing, STAGES)
    enable, data, output = placed

    # OEB onto Metal2 at the enable inverter
    prim.via(drawing, 1, enable["out_x"], t.track_y(OEB_TRACK), "OEB")

    # AN to the output stage
    reach = rules["Cnt.a"] / 2 + rules["M1.c1"]
    half = rules["Cnt.a"] / 2
    y = t.track_y(CHAIN_TRACK)
    drawing.rect("Metal1", data["out_x"] - half, y - half, output["gates"][0] + reach, y + half, "AN")

    # OE and OEB on Metal2
    for net, track, xs in (("OE", OE_TRACK, [enable["gates"][0], output["gates"][1]]),
                           ("OEB", OEB_TRACK, [enable["out_x"], output["gates"][1]])):
        y = t.track_y(track)
        prim.wire(drawing, "Metal2", [(min(xs), y), (max(xs), y)], rules["Mn.a"], net)

    drawing.pin("Metal1", "OE", enable["pads"][0][3])
    drawing.pin("Metal1", "A", data["pads"][0][3])
    drawing.pin("Metal1", "Z", output["out_box"])
    return drawing
