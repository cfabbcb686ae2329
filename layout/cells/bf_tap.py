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

SITES = 3


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    grid = rules["grid"]
    width = SITES * t.site_width
    height = t.bit_pitch
    cmos.frame(drawing, width, upper_psd=False)
    strap = rules["Cnt.a"] / 2 + rules["M1.c1"]
    centre = width / 2

    # substrate tie on its own pSD island, pSD.b / 2 inside every cell edge, so that
    # taps side by side or in the next row never leave a narrow pSD gap
    inset = t.psd_tie_inset
    tie = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    island_height = max(tie + 2 * rules["pSD.c1"], rules["pSD.a"],
                        rules["pSD.k"] / (width - 2 * inset))
    island_height = prim.snap(math.ceil(island_height / grid) * grid, grid)
    island = prim.region(drawing, "pSD", inset, inset, width - inset, inset + island_height)
    margin = rules["pSD.c1"]
    strip, _ = prim.tap(drawing, "substrate", island[0] + margin, island[2] - margin,
                        island[1] + margin, "VSS")
    drawing.rect("Metal1", strip[0], 0, strip[2], strip[3], "VSS")

    # NWell tie in a pSD window in the PMOS band; the pSD around it matches every
    # other cell at the sides and edges
    window_height = max(tie + 2 * rules["pSD.d1"], rules["pSD.b"])
    window_width = rules["pSD.l"] / window_height
    window_width = prim.snap(math.ceil(window_width / grid) * grid + grid, grid)
    window_bottom = prim.snap((t.pmos_bottom + t.pmos_top) / 2 - window_height / 2, grid)
    window = (centre - window_width / 2, window_bottom,
              centre + window_width / 2, window_bottom + window_height)
    left, right = -t.psd_side_overhang, width + t.psd_side_overhang
    prim.window_region(drawing, "pSD", (left, t.psd_bottom, right, height), window)

    margin = rules["pSD.d1"]
    strip, _ = prim.tap(drawing, "nwell", window[0] + margin, window[2] - margin,
                        window[1] + margin, "VDD")
    drawing.rect("Metal1", centre - strap, strip[1], centre + strap, height, "VDD")
    return drawing
