# ----------------------------------------------------------------------------
# cmos.py  row frame and static CMOS stages on the template
# ----------------------------------------------------------------------------

import math

from layout import primitives as prim

COLUMNS = {
    "inv":      {"n": ["VSS", "out"], "p": ["VDD", "out"]},
    "nand2":    {"n": ["VSS", None, "out"], "p": ["VDD", "out", "VDD"]},
    "nor2":     {"n": ["VSS", "out", "VSS"], "p": ["VDD", None, "out"]},
    "tristate": {"n": ["VSS", None, "out"], "p": ["VDD", None, "out"]},
}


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
        prim.region(drawing, "pSD", -t.psd_side_overhang, t.psd_bottom, width + t.psd_side_overhang, height)
    drawing.boundary(width, height)


def row_of_stages(drawing, stages):
    """Frame a cell as wide as its stages and draw them side by side."""
    widths = [stage.width(drawing) for stage in stages]
    frame(drawing, round(sum(widths), 6))
    placed = []
    x0 = 0.0
    for stage, width in zip(stages, widths):
        placed.append(stage.draw(drawing, x0))
        x0 = round(x0 + width, 6)
    return placed


def sites(drawing, length):
    site = drawing.template.site_width
    return round(math.ceil(length / site - 1e-9) * site, 6)


# --- gate pads -----------------------------------------------------------------

def pad_box(drawing, x, y, away):
    """Metal1 pad of area M1.d over a gate contact, running away from the middle track."""
    rules = drawing.rules
    width = rules["V1.a"] + 2 * rules["V1.c"]
    near = rules["V1.a"] / 2 + rules["V1.c1"]
    height = prim.snap(max(rules["M1.d"] / width, 2 * near) + rules["grid"], rules["grid"])
    if away < 0:
        return (x - width / 2, y + near - height, x + width / 2, y + near)
    if away > 0:
        return (x - width / 2, y - near, x + width / 2, y - near + height)
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def gate_pad(drawing, x, track, net, style):
    """Contact on the gate at a track: 'via' to Metal2, 'pin' or 'jumper'."""
    t = drawing.template
    y = t.track_y(track)
    middle = sorted(t.gate_tracks)[len(t.gate_tracks) // 2]
    prim.contact(drawing, x, y, on="GatPoly", metal=False)
    if style == "jumper":
        reach = drawing.rules["Cnt.a"] / 2 + drawing.rules["M1.c1"]
        half = drawing.rules["Cnt.a"] / 2
        return drawing.rect("Metal1", x - reach, y - half, x + reach, y + half, net)
    box = pad_box(drawing, x, y, (track > middle) - (track < middle))
    box = drawing.rect("Metal1", *box, net)
    if style == "via":
        prim.via(drawing, 1, x, y, net)
    elif style != "pin":
        raise prim.LayoutError(f"{drawing.name}: unknown pad style {style}")
    return box


# --- stage ---------------------------------------------------------------------

class Stage:
    """One static CMOS stage drawn from x0, its activ islands its own.

    An input is one net, or an (NMOS net, PMOS net) pair for a gate that is
    split between the bands; its pad is then a pair of (track, style) too.
    A plan of other column nets replaces the kind's own; with no output the
    cell joins the columns itself.
    """

    def __init__(self, kind, inputs, output, wn, wp, pads, jog=None, plan=None):
        self.kind = kind
        self.inputs = inputs
        self.output = output
        self.wn = wn
        self.wp = wp
        self.pads = pads          # (track, style) for each input
        self.jog = jog            # track of the output jog, where N and P outputs differ
        self.plan = plan or COLUMNS[kind]

    def columns(self, template, rules, x0):
        first = x0 + template.activ_side_margin + rules["Cnt.c"] + rules["Cnt.a"] / 2
        step = 2 * template.diffusion_to_gate
        count = len(self.inputs) + 1
        columns = [round(first + index * step, 6) for index in range(count)]
        gates = [round(x + template.diffusion_to_gate, 6) for x in columns[:-1]]
        return columns, gates

    def width(self, drawing):
        t, rules = drawing.template, drawing.rules
        columns, _ = self.columns(t, rules, 0)
        right = columns[-1] + rules["Cnt.a"] / 2 + rules["Cnt.c"] + t.activ_side_margin
        return sites(drawing, right)

    def draw(self, drawing, x0):
        t, rules = drawing.template, drawing.rules
        columns, gates = self.columns(t, rules, x0)
        plan = self.plan
        name = lambda net: self.output if net == "out" else net

        nmos = prim.mos(drawing, "sg13_lv_nmos", gates, columns, t.nmos_bottom, self.wn,
                        [name(net) for net in plan["n"]])
        pmos = prim.mos(drawing, "sg13_lv_pmos", gates, columns, t.pmos_top - self.wp, self.wp,
                        [name(net) for net in plan["p"]])
        if nmos["activ"][3] > t.nmos_top + 1e-9 or pmos["activ"][1] < t.pmos_bottom - 1e-9:
            raise prim.LayoutError(f"{drawing.name}: {self.kind} devices leave their bands")

        # gate bars, split between the bands where the input is a pair
        bottom, top = t.nmos_bottom - rules["Gat.c"], t.pmos_top + rules["Gat.c"]
        reach = rules["Cnt.a"] / 2 + rules["Cnt.d"]
        for x, net, pad in zip(gates, self.inputs, self.pads):
            if isinstance(net, tuple):
                (n_track, _), (p_track, _) = pad
                if n_track >= p_track:
                    raise prim.LayoutError(f"{drawing.name}: split gate pads out of order")
                prim.gate_bar(drawing, x, bottom, t.track_y(n_track) + reach)
                prim.gate_bar(drawing, x, t.track_y(p_track) - reach, top)
            else:
                prim.gate_bar(drawing, x, bottom, top)

        # rails
        strap = rules["Cnt.a"] / 2
        for x, net, box in zip(columns, plan["n"], nmos["strips"]):
            if net == "VSS":
                drawing.rect("Metal1", x - strap, 0, x + strap, box[3], "VSS")
        for x, net, box in zip(columns, plan["p"], pmos["strips"]):
            if net == "VDD":
                drawing.rect("Metal1", x - strap, box[1], x + strap, t.bit_pitch, "VDD")

        # output
        if self.output is None:
            pads = self.draw_pads(drawing, gates)
            return {"columns": columns, "gates": gates, "pads": pads, "nmos": nmos, "pmos": pmos}
        n_index = plan["n"].index("out")
        p_index = plan["p"].index("out")
        n_box = nmos["strips"][n_index]
        p_box = pmos["strips"][p_index]
        xn, xp = columns[n_index], columns[p_index]
        width = rules["Cnt.a"]
        if xn == xp:
            out_box = drawing.rect("Metal1", xn - strap, n_box[1], xn + strap, p_box[3], self.output)
        else:
            y = t.track_y(self.jog)
            path = [(xp, p_box[1] + strap), (xp, y), (xn, y), (xn, n_box[3] - strap)]
            boxes = prim.wire(drawing, "Metal1", path, width, self.output)
            out_box = boxes[0] if xp == columns[-1] else boxes[-1]

        pads = self.draw_pads(drawing, gates)
        return {"columns": columns, "gates": gates, "pads": pads, "out_x": columns[-1], "out_box": out_box,
                "nmos": nmos, "pmos": pmos}

    def draw_pads(self, drawing, gates):
        pads = []
        for x, net, pad in zip(gates, self.inputs, self.pads):
            if isinstance(net, tuple):
                for half_net, (track, style) in zip(net, pad):
                    pads.append((x, track, half_net, gate_pad(drawing, x, track, half_net, style)))
            else:
                track, style = pad
                pads.append((x, track, net, gate_pad(drawing, x, track, net, style)))
        return pads
