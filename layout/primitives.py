# ----------------------------------------------------------------------------
# primitives.py  devices, ties, contacts, vias and wires
# ----------------------------------------------------------------------------

import math

import gdstk

from tech import layers as layer_table


class LayoutError(Exception):
    pass


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


class Drawing:
    """One cell under construction, with every metal shape tagged by its net."""

    def __init__(self, name, template, layer_map=None):
        self.name = name
        self.template = template
        self.rules = template.rules
        self.layers = layer_map or layer_table.load()
        self.cell = gdstk.Cell(name)
        self.metal = []      # (layer name, net, (x0, y0, x1, y1))
        self.labels = []     # (layer name, net, x, y)
        self.cuts = []       # (via layer name, net, (x0, y0, x1, y1))
        self.width = None
        self.height = None

    # --- shapes ----------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1, net=None):
        grid = self.rules["grid"]
        x0, y0, x1, y1 = (snap(value, grid) for value in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {x0, y0, x1, y1}")
        number, datatype = self.layers[layer + ".drawing"]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if layer.startswith("Metal"):
            self.metal.append((layer, net, (x0, y0, x1, y1)))
        elif layer.startswith("Via"):
            self.cuts.append((layer, net, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def pin(self, layer, net, box):
        number, datatype = self.layers[layer + ".pin"]
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        text_number, text_type = self.layers[layer + ".text"]
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        self.cell.add(gdstk.Label(net, (x, y), layer=text_number, texttype=text_type))
        self.labels.append((layer, net, x, y))

    def boundary(self, width, height):
        number, datatype = self.layers["prBoundary.boundary"]
        self.cell.add(gdstk.rectangle((0, 0), (width, height), layer=number, datatype=datatype))
        self.width = width
        self.height = height


# --- contact -----------------------------------------------------------------

def contact(drawing, x, y, on="Activ", net=None, metal=True):
    """Cont at (x, y); on GatPoly it gets its poly pad."""
    rules = drawing.rules
    half = rules["Cnt.a"] / 2
    drawing.rect("Cont", x - half, y - half, x + half, y + half)
    if on == "GatPoly":
        pad = half + rules["Cnt.d"]
        drawing.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
    elif on != "Activ":
        raise LayoutError(f"contact on {on}")
    if metal:
        return drawing.rect("Metal1", x - half, y - half - rules["M1.c1"],
                            x + half, y + half + rules["M1.c1"], net)
    return None


# --- tap -----------------------------------------------------------------------

def tap(drawing, kind, left, right, bottom, net):
    """A substrate tie (P+ in pSD) or an NWell tie (N+) with one row of contacts."""
    rules = drawing.rules
    height = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    top = bottom + height
    drawing.rect("Activ", left, bottom, right, top)
    size = rules["Cnt.a"]
    pitch = size + rules["Cnt.b"]
    span = right - left - 2 * rules["Cnt.c"]
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    used = size + (count - 1) * pitch
    first = snap((left + right) / 2 - used / 2 + size / 2, rules["grid"])
    y = (bottom + top) / 2
    for index in range(count):
        contact(drawing, first + index * pitch, y, metal=False)
    strip = drawing.rect("Metal1", first - size / 2 - rules["M1.c1"], y - size / 2,
                         first + (count - 1) * pitch + size / 2 + rules["M1.c1"], y + size / 2, net)
    if kind == "substrate":
        margin = rules["pSD.c1"]
        return strip, (left - margin, bottom - margin, right + margin, top + margin)
    if kind == "nwell":
        return strip, None
    raise LayoutError(f"{drawing.name}: unknown tie {kind}")


# --- via -----------------------------------------------------------------------

def via(drawing, level, x, y, net=None, lower_long="y", upper_long="x"):
    """Via1 to Via4 with both metal covers; covers run long in the named direction."""
    rules = drawing.rules
    if level == 1:
        size, lower = rules["V1.a"], (rules["V1.c"], rules["V1.c1"])
    elif level in (2, 3, 4):
        size, lower = rules["Vn.a"], (rules["Vn.c"], rules["Vn.c1"])
    else:
        raise LayoutError(f"{drawing.name}: no Via{level} primitive")
    # the rule file has no Mn.c1, so the upper endcap takes Vn.c1
    upper = (rules["Mn.c"], rules["Vn.c1"])
    half = size / 2
    drawing.rect(f"Via{level}", x - half, y - half, x + half, y + half, net)
    boxes = []
    for metal, (side, end), long in ((f"Metal{level}", lower, lower_long),
                                     (f"Metal{level + 1}", upper, upper_long)):
        ex, ey = (end, side) if long == "x" else (side, end)
        boxes.append(drawing.rect(metal, x - half - ex, y - half - ey, x + half + ex, y + half + ey, net))
    return boxes


# --- wells and implants --------------------------------------------------------

def region(drawing, layer, x0, y0, x1, y1):
    """NWell or pSD rectangle, refused below its minimum width."""
    rules = drawing.rules
    least = {"NWell": rules["NW.a"], "pSD": rules["pSD.a"]}
    if layer not in least:
        raise LayoutError(f"{drawing.name}: {layer} is not a well or implant")
    if min(x1 - x0, y1 - y0) < least[layer] - 1e-9:
        raise LayoutError(f"{drawing.name}: {layer} {x0, y0, x1, y1} is narrower than {least[layer]}")
    return drawing.rect(layer, x0, y0, x1, y1)


# --- wire ----------------------------------------------------------------------

def wire(drawing, layer, points, width, net=None):
    """A Manhattan path as one rectangle a segment, with square ends."""
    half = width / 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{drawing.name}: {layer} segment {x0, y0} to {x1, y1} is not Manhattan")
        boxes.append(drawing.rect(layer, min(x0, x1) - half, min(y0, y1) - half,
                                  max(x0, x1) + half, max(y0, y1) + half, net))
    return boxes
