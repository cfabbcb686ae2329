# ----------------------------------------------------------------------------
# cmos.py  row frame and shared-diffusion device strips
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from layout import primitives as prim
from tech import template as template_table


# --- row frame -----------------------------------------------------------------

def frame(drawing, width, upper_psd=True):
    t = drawing.template
    height = t.bit_pitch
    half = t.rail_width / 2
    vss = drawing.rect("Metal1", 0, -half, width, half, "VSS")
    vdd = drawing.rect("Metal1", 0, height - half, width, height + half, "VDD")
    drawing.pin("Metal1", "VSS", vss)
    drawing.pin("Metal1", "VDD", vdd)

    prim.region(drawing, "NWell", -t.nwell_side_overhang, t.nwell_bottom,
                width + t.nwell_side_overhang, height + t.nwell_top_overhang)
    if upper_psd:
        prim.region(drawing, "pSD", -t.psd_side_overhang, t.psd_bottom,
                    width + t.psd_side_overhang, height - t.psd_top_inset)
    drawing.boundary(width, height)


def sites(drawing, length):
    site = drawing.template.site_width
    return round(math.ceil(length / site - 1e-9) * site, 6)


def end_column(drawing, width=None):
    """Centre of the contacted column nearest the left side, or the right side
    of a cell of the given width, with its Activ at the side margin."""
    t, rules = drawing.template, drawing.rules
    inset = t.activ_side_margin + rules["Cnt.a"] / 2 + rules["Cnt.c"]
    return inset if width is None else width - inset


def track_x(drawing, index):
    """Centre of Metal2 track index, counted from the cell's left side."""
    site = drawing.template.site_width
    return round(site * (index + 0.5), 6)


# --- strip items -----------------------------------------------------------------

@dataclass
class Col:
    """A diffusion column: the NMOS and PMOS net contacted there, None for a
    node with no contact. space widens the column on both sides, and strap
    gives the Metal1 of each contacted band as (width, centre offset)."""
    n: str = None
    p: str = None
    space: float = 0.0
    strap: tuple = None


@dataclass
class Gate:
    """A gate column with its NMOS and PMOS device; a net of None draws no device
    there, and unequal nets split the poly between the pads."""
    n: str
    p: str
    wn: float
    wp: float


@dataclass
class Break:
    """Diffusion ends and starts again, Act.b and space further on."""
    space: float = 0.0


# --- strip -----------------------------------------------------------------------

class Strip:
    """Devices on shared diffusion, columns and gates in Euler order, from the
    first column centre at x0."""

    def __init__(self, items, x0):
        self.items = items
        self.x0 = x0
        self.check_order()

    def check_order(self):
        kinds = ["gate" if isinstance(item, Gate) else "break" if isinstance(item, Break) else "col"
                 for item in self.items]
        if kinds[0] != "col" or kinds[-1] != "col":
            raise prim.LayoutError("a strip starts and ends with a column")
        for before, after in zip(kinds, kinds[1:]):
            if before == after and before != "col" or {before, after} == {"gate", "break"}:
                raise prim.LayoutError(f"a strip has {before} next to {after}")
            if before == after == "col":
                raise prim.LayoutError("two columns meet without a gate or a break")

    # --- positions -------------------------------------------------------------

    def place(self, template, rules):
        """x of every item, islands as lists of item indices."""
        end = rules["Cnt.a"] / 2 + rules["Cnt.c"]
        xs = []
        islands, island = [], []
        for index, item in enumerate(self.items):
            if index == 0:
                x = self.x0
            elif isinstance(item, Break):
                # islands end Cnt.c past a contact on either side of a break
                for column in (self.items[index - 1], self.items[index + 1]):
                    if not (column.n and column.p):
                        raise prim.LayoutError("a break needs a column contacted in both bands "
                                               "on either side")
                x = xs[-1]
                xs.append(x)
                islands.append(island)
                island = []
                continue
            else:
                previous = self.items[index - 1]
                if isinstance(previous, Break):
                    x = xs[-1] + 2 * end + rules["Act.b"] + previous.space
                elif isinstance(item, Gate):
                    x = xs[-1] + self.step(previous, template, rules)
                else:
                    x = xs[-1] + self.step(item, template, rules)
            xs.append(round(x, 6))
            island.append(index)
        islands.append(island)
        return xs, islands

    @staticmethod
    def step(column, template, rules):
        if column.n or column.p:
            return template.contacted_pitch / 2 + column.space
        return template.uncontacted_pitch / 2 + column.space

    def bounds(self, template, rules):
        """Left and right Activ edge of the whole strip."""
        xs, islands = self.place(template, rules)
        edges = []
        for island in islands:
            for band in ("n", "p"):
                edges += list(self.island_edges(island, band, xs, rules))
        return min(edges), max(edges)

    def island_edges(self, island, band, xs, rules):
        end = rules["Cnt.a"] / 2 + rules["Cnt.c"]
        bare = rules["Gat.a"] / 2 + rules["Act.c"]
        first, last = self.items[island[0]], self.items[island[-1]]
        left = xs[island[0]] - end if getattr(first, band) else xs[island[1]] - bare
        right = xs[island[-1]] + end if getattr(last, band) else xs[island[-2]] + bare
        return round(left, 6), round(right, 6)

    # --- drawing ---------------------------------------------------------------

    def draw(self, drawing):
        t, rules = drawing.template, drawing.rules
        xs, islands = self.place(t, rules)
        self.xs = xs
        placed = {"x": xs, "gates": [], "columns": [], "straps": {}}

        for island in islands:
            for band in ("n", "p"):
                self.draw_band(drawing, island, band, xs, placed)

        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                placed["gates"].append(xs[index])
                self.draw_finger(drawing, item, xs[index])
            elif isinstance(item, Col):
                placed["columns"].append(xs[index])
        self.placed = placed
        return placed

    def widths(self, island, band):
        return {index: getattr(self.items[index], "w" + band) for index in island
                if isinstance(self.items[index], Gate)}

    def draw_band(self, drawing, island, band, xs, placed):
        t, rules = drawing.template, drawing.rules
        widths = self.widths(island, band)
        if any(width is None for width in widths.values()):
            if all(width is None for width in widths.values()):
                return
            raise prim.LayoutError(f"{drawing.name}: an island has devices missing from one band")
        kind = "sg13_lv_nmos" if band == "n" else "sg13_lv_pmos"
        for width in widths.values():
            if abs(width * 100 - round(width * 100)) > 1e-6:
                raise prim.LayoutError(f"{drawing.name}: {kind} width {width} is off the 10 nm gate grid")
            if width < rules["Act.a"] - 1e-9:
                raise prim.LayoutError(f"{drawing.name}: {kind} width {width} is below Act.a")
        limit_low, limit_high = (t.nmos_bottom, t.nmos_top) if band == "n" else (t.pmos_bottom, t.pmos_top)
        if max(widths.values()) > limit_high - limit_low + 1e-9:
            raise prim.LayoutError(f"{drawing.name}: {kind} width {max(widths.values())} leaves its band")

        def span(width):
            return (t.nmos_bottom, t.nmos_bottom + width) if band == "n" else (t.pmos_top - width, t.pmos_top)

        # Activ, stepped between two widths where the wider device keeps Act.c
        left, right = self.island_edges(island, band, xs, rules)
        gates = [index for index in island if isinstance(self.items[index], Gate)]
        reach = rules["Gat.a"] / 2 + rules["Act.c"]
        for position, index in enumerate(gates):
            x0 = left if position == 0 else min(xs[index - 1], xs[index] - reach)
            x1 = right if position == len(gates) - 1 else max(xs[index + 1], xs[index] + reach)
            for edge, neighbour in ((x0, index - 2), (x1, index + 2)):
                if neighbour in widths and widths[neighbour] < widths[index]:
                    clear = abs(xs[neighbour] - edge) - rules["Gat.a"] / 2
                    if clear < rules["Gat.d"] - 1e-9:
                        raise prim.LayoutError(f"{drawing.name}: the Activ step at {xs[index]} "
                                               "comes within Gat.d of the narrower gate")
            low, high = span(widths[index])
            drawing.rect("Activ", x0, low, x1, high)

        # contacts and straps
        for index in island:
            item = self.items[index]
            if not isinstance(item, Col) or not getattr(item, band):
                continue
            near = [widths[i] for i in (index - 1, index + 1) if i in widths]
            low, high = span(min(near))
            if band == "n":
                high = min(high - rules["Cnt.c"], t.nmos_strap_top - rules["M1.c1"]) + rules["Cnt.c"]
            else:
                low = max(low + rules["Cnt.c"], t.pmos_strap_bottom + rules["M1.c1"]) - rules["Cnt.c"]
            limit = t.nmos_strap_top if band == "n" else t.pmos_strap_bottom
            strap = contact_column(drawing, xs[index], low, high, getattr(item, band), item.strap, limit)
            placed["straps"][(index, band)] = strap

            # supply columns run to their rail
            net = getattr(item, band)
            if band == "n" and net == "VSS":
                drawing.rect("Metal1", strap[0], 0, strap[2], strap[3], "VSS")
            if band == "p" and net == "VDD":
                drawing.rect("Metal1", strap[0], strap[1], strap[2], t.bit_pitch, "VDD")

    def draw_finger(self, drawing, gate, x):
        t, rules = drawing.template, drawing.rules
        length = rules["Gat.a"]
        bottom = t.nmos_bottom - rules["Gat.c"] if gate.n else t.nmos_top
        top = t.pmos_top + rules["Gat.c"] if gate.p else t.pmos_bottom
        if gate.n and gate.p and gate.n != gate.p:
            return
        if gate.n is None and gate.p is None:
            raise prim.LayoutError(f"{drawing.name}: a gate with no device")
        drawing.rect("GatPoly", x - length / 2, bottom, x + length / 2, top)

    # --- lookups ---------------------------------------------------------------

    def x(self, index):
        return self.xs[index]

    def strap(self, index, band):
        return self.placed["straps"][(index, band)]


def contact_column(drawing, x, bottom, top, net, strap=None, limit=None):
    """As many contacts as fit on Activ from bottom to top, under one Metal1 strap.
    A strap short of M1.d grows towards limit, the edge it may reach."""
    rules = drawing.rules
    size = rules["Cnt.a"]
    pitch = size + rules["Cnt.b"]
    span = top - bottom - 2 * rules["Cnt.c"]
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise prim.LayoutError(f"{drawing.name}: no contact fits at {x} between {bottom} and {top}")
    used = size + (count - 1) * pitch
    first = prim.snap((bottom + top) / 2 - used / 2 + size / 2, rules["grid"])
    for index in range(count):
        prim.contact(drawing, x, first + index * pitch, metal=False)
    low = first - size / 2 - rules["M1.c1"]
    high = first + (count - 1) * pitch + size / 2 + rules["M1.c1"]
    width, offset = strap or (size, 0.0)
    shortfall = rules["M1.d"] / width - (high - low)
    if shortfall > 0 and limit is not None:
        grown = prim.snap(math.ceil(shortfall / rules["grid"]) * rules["grid"], rules["grid"])
        if limit > high:
            high = min(limit, high + grown)
        else:
            low = max(limit, low - grown)
    centre = x + offset
    if centre - width / 2 > x - size / 2 + 1e-9 or centre + width / 2 < x + size / 2 - 1e-9:
        raise prim.LayoutError(f"{drawing.name}: the strap at {x} does not cover its contacts")
    return drawing.rect("Metal1", centre - width / 2, low, centre + width / 2, high, net)


# --- gate pads -------------------------------------------------------------------

def gate_pad(drawing, x_gate, x_pad, track, net, band=None, width=None, metal=True):
    """Contact on a gate at a track, joined to its finger by poly.

    band names the half of a split gate that the pad serves, whose finger then
    runs from its device to the pad.
    """
    t, rules = drawing.template, drawing.rules
    y = t.track_y(track)
    length = rules["Gat.a"]
    prim.contact(drawing, x_pad, y, on="GatPoly", metal=False)

    # poly from the finger to the pad, Gat.a high so split halves keep Gat.b apart
    if abs(x_pad - x_gate) > 1e-9:
        x0, x1 = sorted((x_gate, x_pad))
        drawing.rect("GatPoly", x0 - length / 2, y - length / 2, x1 + length / 2, y + length / 2)
    if band == "n":
        half_finger(drawing, x_gate, band, y + length / 2)
    elif band == "p":
        half_finger(drawing, x_gate, band, y - length / 2)
    elif band is not None:
        raise prim.LayoutError(f"{drawing.name}: unknown band {band}")

    if not metal:
        reach = rules["Cnt.a"] / 2 + rules["M1.c1"]
        side = rules["Cnt.a"] / 2
        return drawing.rect("Metal1", x_pad - reach, y - side, x_pad + reach, y + side, net)
    width = width or t.pad_width
    high = template_table.pad_height(rules) / 2
    return drawing.rect("Metal1", x_pad - width / 2, y - high, x_pad + width / 2, y + high, net)


def half_finger(drawing, x, band, end):
    """One half of a split gate, from its band to the height end."""
    t, rules = drawing.template, drawing.rules
    half = rules["Gat.a"] / 2
    if band == "n":
        return drawing.rect("GatPoly", x - half, t.nmos_bottom - rules["Gat.c"], x + half, end)
    return drawing.rect("GatPoly", x - half, end, x + half, t.pmos_top + rules["Gat.c"])


# --- wiring ----------------------------------------------------------------------

def m1(drawing, net, points, width=None):
    """Metal1 path with points as (x, y)."""
    return prim.wire(drawing, "Metal1", points, width or drawing.rules["M1.a"], net)


def m2(drawing, net, points, width=None):
    return prim.wire(drawing, "Metal2", points, width or drawing.rules["Mn.a"], net)
