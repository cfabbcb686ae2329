# ----------------------------------------------------------------------------
# bf_tie.py  tie-high and tie-low cells
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

CLASS = "CORE"

# A diode-connected device holds a gate node near its own rail, and that node
# turns on the device that drives the pin, so the gates that the pin feeds never
# connect to a rail directly.
VARIANTS = {
    "bf_tiehi": {"pin": "H", "wn": 0.30, "wp": 0.84, "hold_track": 4, "pin_track": 6,
                 "plan": {"n": ["VSS", "hold"], "p": ["VDD", "H"]}},
    "bf_tielo": {"pin": "L", "wn": 0.60, "wp": 0.30, "hold_track": 6, "pin_track": 4,
                 "plan": {"n": ["VSS", "L"], "p": ["VDD", "hold"]}},
}


def ports(name):
    return {VARIANTS[name]["pin"]: "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def draw(template, name):
    t = template
    variant = VARIANTS[name]
    drawing = Drawing(name, t)
    rules = drawing.rules
    stage = cmos.Stage("inv", ["hold"], None, variant["wn"], variant["wp"],
                       pads=[(variant["hold_track"], "jumper")], plan=variant["plan"])
    cmos.frame(drawing, stage.width(drawing))
    placed = stage.draw(drawing, 0)
    x = placed["columns"][1]
    half = rules["Cnt.a"] / 2
    high = name == "bf_tiehi"
    n_box = placed["nmos"]["strips"][1]
    p_box = placed["pmos"]["strips"][1]

    # hold node, drain to gate
    y = t.track_y(variant["hold_track"])
    end = n_box[1] + half if high else p_box[3] - half
    prim.wire(drawing, "Metal1", [(placed["gates"][0], y), (x, y), (x, end)], rules["Cnt.a"], "hold")

    # output strip to the pin track
    pin_y = t.track_y(variant["pin_track"])
    box = ((x - half, pin_y - half, x + half, p_box[3]) if high
           else (x - half, n_box[1], x + half, pin_y + half))
    out_box = drawing.rect("Metal1", *box, variant["pin"])
    drawing.pin("Metal1", variant["pin"], out_box)
    return drawing
