# ----------------------------------------------------------------------------
# bf_tie.py  tie-high and tie-low cells
# ----------------------------------------------------------------------------

from layout import cmos
from layout.cmos import Col, Gate, Strip
from layout.primitives import Drawing

CLASS = "CORE"
SITES = 3

# A diode-connected device holds a gate node near its own rail, and that node
# turns on the device that drives the pin, so the gates that the pin feeds never
# connect to a rail directly.
VARIANTS = {
    "bf_tiehi": {"pin": "H", "wn": 0.30, "wp": 0.84, "band": "n", "track": 3},
    "bf_tielo": {"pin": "L", "wn": 0.60, "wp": 0.30, "band": "p", "track": 4},
}
PIN_TRACK = 2
PIN_WIDTH = 0.21


def ports(name):
    return {VARIANTS[name]["pin"]: "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def draw(template, name):
    t = template
    variant = VARIANTS[name]
    drawing = Drawing(name, t)
    width = SITES * t.site_width
    cmos.frame(drawing, width)

    high = variant["band"] == "n"
    nets = ("hold", variant["pin"]) if high else (variant["pin"], "hold")
    column = cmos.end_column(drawing, width)
    strap = (PIN_WIDTH, round(cmos.track_x(drawing, PIN_TRACK) - column, 6))
    strip = Strip([Col("VSS", "VDD"), Gate("hold", "hold", variant["wn"], variant["wp"]),
                   Col(*nets, strap=strap)], x0=round(column - t.contacted_pitch, 6))
    strip.draw(drawing)

    # hold node, drain to its own gate pad
    pad = cmos.gate_pad(drawing, strip.x(1), strip.x(1), variant["track"], "hold")
    drain = strip.strap(2, variant["band"])
    if high:
        drawing.rect("Metal1", drain[0], drain[1], drain[2], pad[3], "hold")
    else:
        drawing.rect("Metal1", drain[0], pad[1], drain[2], drain[3], "hold")
    drawing.rect("Metal1", pad[0], pad[1], drain[2], pad[3], "hold")

    out = strip.strap(2, "p" if high else "n")
    drawing.pin("Metal1", variant["pin"], out)
    return drawing
