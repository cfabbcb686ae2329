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
        self.width = None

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


def contact_column(drawing, x, bottom, top, net=None):
    """As many contacts as fit on Activ from bottom to top, with one Metal1 strip."""
    rules = drawing.rules
    size = rules["Cnt.a"]
    pitch = size + rules["Cnt.b"]
    span = top - bottom - 2 * rules["Cnt.c"]
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise LayoutError(f"{drawing.name}: no contact fits between {bottom} and {top}")
    used = size + (count - 1) * pitch
    first = snap((bottom + top) / 2 - used / 2 + size / 2, rules["grid"])
    for index in range(count):
        contact(drawing, x, first + index * pitch, metal=False)
    low = first - size / 2 - rules["M1.c1"]
    high = first + (count - 1) * pitch + size / 2 + rules["M1.c1"]
    return drawing.rect("Metal1", x - size / 2, low, x + size / 2, high, net)


# --- mos -----------------------------------------------------------------------

def mos(drawing, kind, gates, columns, bottom, width, nets):
    """Fingers of sg13_lv_nmos or sg13_lv_pmos sharing diffusion.

    gates are gate centres, columns the diffusion column centres around them,
    nets one net (or None for an uncontacted node) for each column.
    """
    rules = drawing.rules
    if kind not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise LayoutError(f"{drawing.name}: unknown device {kind}")
    if abs(width * 100 - round(width * 100)) > 1e-6:
        raise LayoutError(f"{drawing.name}: {kind} width {width} is off the 10 nm gate grid")
    if width < rules["Act.a"]:
        raise LayoutError(f"{drawing.name}: {kind} width {width} is below Act.a")
    if len(columns) != len(gates) + 1 or len(nets) != len(columns):
        raise LayoutError(f"{drawing.name}: {kind} needs one column more than gates")

    top = bottom + width
    reach = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    left = columns[0] - reach if nets[0] else gates[0] - rules["Gat.a"] / 2 - rules["Act.c"]
    right = columns[-1] + reach if nets[-1] else gates[-1] + rules["Gat.a"] / 2 + rules["Act.c"]
    drawing.rect("Activ", left, bottom, right, top)

    length = rules["Gat.a"]
    for x in gates:
        drawing.rect("GatPoly", x - length / 2, bottom - rules["Gat.c"], x + length / 2, top + rules["Gat.c"])

    strips = []
    for x, net in zip(columns, nets):
        strips.append(contact_column(drawing, x, bottom, top, net) if net else None)
    return {"activ": (left, bottom, right, top), "strips": strips}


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
    drawing.rect(f"Via{level}", x - half, y - half, x + half, y + half)
    boxes = []
    for metal, (side, end), long in ((f"Metal{level}", lower, lower_long),
                                     (f"Metal{level + 1}", upper, upper_long)):
        ex, ey = (end, side) if long == "x" else (side, end)
        boxes.append(drawing.rect(metal, x - half - ex, y - half - ey, x + half + ex, y + half + ey, net))
    return boxes


# --- wells, implants and gates ----------------------------------------------------

def region(drawing, layer, x0, y0, x1, y1):
    """NWell or pSD rectangle, refused below its minimum width."""
    rules = drawing.rules
    least = {"NWell": rules["NW.a"], "pSD": rules["pSD.a"]}
    if layer not in least:
        raise LayoutError(f"{drawing.name}: {layer} is not a well or implant")
    if min(x1 - x0, y1 - y0) < least[layer] - 1e-9:
        raise LayoutError(f"{drawing.name}: {layer} {x0, y0, x1, y1} is narrower than {least[layer]}")
    return drawing.rect(layer, x0, y0, x1, y1)


def window_region(drawing, layer, outer, window):
    """NWell or pSD rectangle with a rectangular window cut out of it."""
    rules = drawing.rules
    space = {"NWell": rules["NW.b"], "pSD": rules["pSD.b"]}[layer]
    x0, y0, x1, y1 = outer
    wx0, wy0, wx1, wy1 = window
    if not (x0 < wx0 < wx1 < x1 and y0 < wy0 < wy1 < y1):
        raise LayoutError(f"{drawing.name}: {layer} window {window} is not inside {outer}")
    if min(wx1 - wx0, wy1 - wy0) < space - 1e-9:
        raise LayoutError(f"{drawing.name}: {layer} window {window} is narrower than {space}")
    if layer == "pSD" and (wx1 - wx0) * (wy1 - wy0) < rules["pSD.l"] - 1e-9:
        raise LayoutError(f"{drawing.name}: pSD window {window} encloses less than pSD.l")
    pieces = [(x0, y0, x1, wy0), (x0, wy1, x1, y1), (x0, wy0, wx0, wy1), (wx1, wy0, x1, wy1)]
    return [region(drawing, layer, *piece) if index < 2 else drawing.rect(layer, *piece)
            for index, piece in enumerate(pieces)]


def gate_bar(drawing, x, bottom, top):
    """GatPoly of the minimum length joining the fingers of one input."""
    length = drawing.rules["Gat.a"]
    return drawing.rect("GatPoly", x - length / 2, bottom, x + length / 2, top)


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
