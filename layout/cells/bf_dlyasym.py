# ----------------------------------------------------------------------------
# bf_dlyasym.py  asymmetric delay line, six stages rising, two falling
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_dlyasym"
PORTS = {"A": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"

A_TRACK = 4
AB_TRACK = 6
CHAIN_TRACK = 5

# Stage 1 makes AB for the side inputs; stages 3 to 6 are held reset by A low.
STAGES = [
    cmos.Stage("inv",   ["A"],        "AB", 0.50, 0.75, pads=[(A_TRACK, "via")]),
    cmos.Stage("inv",   ["AB"],       "y2", 0.40, 0.60, pads=[(AB_TRACK, "via")]),
    cmos.Stage("nand2", ["y2", "A"],  "y3", 0.60, 0.60, pads=[(CHAIN_TRACK, "jumper"), (A_TRACK, "via")], jog=AB_TRACK),
    cmos.Stage("nor2",  ["y3", "AB"], "y4", 0.40, 1.20, pads=[(CHAIN_TRACK, "jumper"), (AB_TRACK, "via")], jog=A_TRACK),
    cmos.Stage("nand2", ["y4", "A"],  "y5", 0.60, 0.60, pads=[(CHAIN_TRACK, "jumper"), (A_TRACK, "via")], jog=AB_TRACK),
    cmos.Stage("nor2",  ["y5", "AB"], "Z",  0.30, 1.40, pads=[(CHAIN_TRACK, "jumper"), (AB_TRACK, "via")], jog=A_TRACK),
]


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules

    placed = cmos.row_of_stages(drawing, STAGES)

    # AB onto Metal2 at the first stage output
    first_out = placed[0]["out_x"]
    prim.via(drawing, 1, first_out, t.track_y(AB_TRACK), "AB")

    # chain jumpers
    reach = rules["Cnt.a"] / 2 + rules["M1.c1"]
    wire_width = rules["Cnt.a"]
    for previous, current in zip(placed[1:], placed[2:]):
        x_gate = current["gates"][0]
        y = t.track_y(CHAIN_TRACK)
        drawing.rect("Metal1", previous["out_x"] - wire_width / 2, y - wire_width / 2,
                     x_gate + reach, y + wire_width / 2, current["pads"][0][2])

    # side inputs on Metal2
    for net, track in (("A", A_TRACK), ("AB", AB_TRACK)):
        xs = [x for stage in placed for x, _, pad_net, _ in stage["pads"] if pad_net == net]
        if net == "AB":
            xs.append(first_out)
        y = t.track_y(track)
        prim.wire(drawing, "Metal2", [(min(xs), y), (max(xs), y)], rules["Mn.a"], net)

    drawing.pin("Metal1", "A", placed[0]["pads"][0][3])
    drawing.pin("Metal1", "Z", placed[-1]["out_box"])
    return drawing
