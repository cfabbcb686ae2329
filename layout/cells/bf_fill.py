# ----------------------------------------------------------------------------
# bf_fill.py  fill cells of one, two and four sites
# ----------------------------------------------------------------------------

from layout import cmos
from layout.primitives import Drawing

PORTS = {"VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE SPACER"
SIZES = {"bf_fill_1": 1, "bf_fill_2": 2, "bf_fill_4": 4}


def draw(template, name):
    drawing = Drawing(name, template)
    cmos.frame(drawing, SIZES[name] * template.site_width)
    return drawing
