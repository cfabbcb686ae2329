# ----------------------------------------------------------------------------
# bf_tap.py  NWell and substrate tie
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.primitives import Drawing

NAME = "bf_tap"
PORTS = {"VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE WELLTAP"

SITES = 2


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    width = SITES * t.site_width
    cmos.frame(drawing, width, upper_psd=False)

    # tie pSD stops half a pSD space inside the sides, so two taps side by side stay legal
    left = t.psd_tie_inset + rules["pSD.c1"]
    right = width - left
    height = rules["Cnt.a"] + 2 * rules["Cnt.c"]

    # substrate tie
    strip, implant = prim.tap(drawing, "substrate", left, right, t.activ_edge_margin, "VSS")
    drawing.rect("pSD", t.psd_tie_inset, -t.psd_tie_overhang, width - t.psd_tie_inset, implant[3])
    drawing.rect("Metal1", strip[0], 0, strip[2], strip[3], "VSS")

    # NWell tie
    top = t.bit_pitch - t.activ_edge_margin
    strip, _ = prim.tap(drawing, "nwell", left, right, top - height, "VDD")
    drawing.rect("Metal1", strip[0], strip[1], strip[2], t.bit_pitch, "VDD")
    return drawing
