# ----------------------------------------------------------------------------
# bf_tap.py  NWell and substrate tie
# ----------------------------------------------------------------------------

import math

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
    grid = rules["grid"]
    width = SITES * t.site_width
    height = t.bit_pitch
    cmos.frame(drawing, width, upper_psd=False)
    tie = rules["Cnt.a"] + 2 * rules["Cnt.c"]

    # substrate tie on its own pSD island, pSD.b / 2 inside every cell edge, so that
    # taps side by side or in the next row never leave a narrow pSD gap
    inset = t.psd_tie_inset
    island_height = max(tie + 2 * rules["pSD.c1"], rules["pSD.a"], rules["pSD.k"] / (width - 2 * inset))
    island_height = prim.snap(math.ceil(island_height / grid) * grid, grid)
    island = prim.region(drawing, "pSD", inset, inset, width - inset, inset + island_height)
    margin = rules["pSD.c1"]
    strip, _ = prim.tap(drawing, "substrate", island[0] + margin, island[2] - margin,
                        island[1] + margin, "VSS")
    drawing.rect("Metal1", strip[0], 0, strip[2], strip[3], "VSS")

    # NWell tie under the VDD rail; the cell draws no upper pSD, and the pSD that
    # a neighbour carries past its side stays pSD.d1 clear of the tie
    side = t.activ_side_margin
    bottom = height - t.activ_edge_margin - tie
    strip, _ = prim.tap(drawing, "nwell", side, width - side, bottom, "VDD")
    drawing.rect("Metal1", strip[0], strip[1], strip[2], height, "VDD")
    return drawing
