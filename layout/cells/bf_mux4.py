# ----------------------------------------------------------------------------
# bf_mux4.py  4:1 routing mux, transmission-gate tree
# ----------------------------------------------------------------------------

from layout import cmos
from layout import primitives as prim
from layout.cmos import Break, Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_mux4"
PORTS = {"I0": "INPUT", "I1": "INPUT", "I2": "INPUT", "I3": "INPUT", "S0": "INPUT", "S1": "INPUT",
         "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 24

SELECT  = (0.40, 0.60)   # S0 and S1 inverters
PASS    = (0.50, 0.75)   # transmission gates
RESTORE = (0.50, 0.75)   # C to CB
OUTPUT  = (0.74, 1.12)   # CB to Z

# --- strip -------------------------------------------------------------------
# The S1 chain sits in the middle, between the two second-level gates, so that
# the I0/I1 half and the I2/I3 half are mirror images about it and about the
# two C columns. The S0 chain and the restoring stage take the ends.

(S0B_COL, S0_GATE, S0_SUPPLY, S0B_GATE, S0T_COL,
 I0_COL, B_LEFT, M01_B, B_RIGHT, I1_COL,
 M01_C, C1_GATE, C1_COL,
 S1B_COL, S1_GATE, S1_SUPPLY, S1B_GATE, S1T_COL,
 C2_COL, C2_GATE, M23_C,
 I3_COL, D_LEFT, M23_D, D_RIGHT, I2_COL,
 CB_COL, C_GATE, Z_SUPPLY, CB_GATE, Z_COL) = (0, 1, 2, 3, 4, 6, 7, 8, 9, 10, 12, 13, 14,
                                              16, 17, 18, 19, 20, 22, 23, 24, 26, 27, 28, 29, 30,
                                              32, 33, 34, 35, 36)

PINS = {"I0": I0_COL, "I1": I1_COL, "I2": I2_COL, "I3": I3_COL, "Z": Z_COL}

# Break spaces. A riser break holds a select riser and its Via1 landing between
# two straps. The spaces before I0, around the S1 chain and before the
# restoring stage put every pin strap within reach of a Metal2 track.
RISER_SPACE  = 0.27      # between two pin straps
NARROW_SPACE = 0.245     # between a pin strap and a narrow strap
TRACK_SPACE  = 0.24      # before I0
S1T_SPACE    = 0.415     # C1 to the S1 chain, with the S1T riser
CHAIN_SPACE  = 0.085     # the S1 chain to C2
PAD_SPACE    = 0.05      # a pad beside one finger clear of the other

LANDING    = 0.21        # strap that holds a Via1 landing
PIN_STRAP  = 0.23        # pin strap, moved by up to 0.035 onto its track
WIDE_STRAP = 0.32        # supply strap that meets M1.d without growing into the gap


def items(offsets=None):
    offsets = offsets or {}
    land = (LANDING, 0.0)
    wide = (WIDE_STRAP, 0.0)

    def pin(index):
        return (PIN_STRAP, offsets.get(index, 0.0))

    return [
        # S0 to S0B to S0T
        Col("S0B", "S0B"), Gate("S0", "S0", *SELECT), Col("VSS", "VDD", space=PAD_SPACE, strap=wide),
        Gate("S0B", "S0B", *SELECT), Col("S0T", "S0T", strap=land),
        Break(space=TRACK_SPACE),
        # I0 and I1 to M01
        Col("I0", "I0", strap=pin(I0_COL)), Gate("S0B", "S0T", *PASS), Col("M01", "M01", strap=land),
        Gate("S0T", "S0B", *PASS), Col("I1", "I1", strap=pin(I1_COL)),
        Break(space=RISER_SPACE),
        # M01 to C
        Col("M01", "M01", strap=land), Gate("S1B", "S1T", *PASS), Col("C", "C", strap=land),
        Break(space=S1T_SPACE),
        # S1 to S1B to S1T
        Col("S1B", "S1B"), Gate("S1", "S1", *SELECT), Col("VSS", "VDD", space=PAD_SPACE, strap=wide),
        Gate("S1B", "S1B", *SELECT), Col("S1T", "S1T", strap=land),
        Break(space=CHAIN_SPACE),
        # C to M23
        Col("C", "C", strap=land), Gate("S1T", "S1B", *PASS), Col("M23", "M23", strap=land),
        Break(space=RISER_SPACE),
        # I3 and I2 to M23
        Col("I3", "I3", strap=pin(I3_COL)), Gate("S0T", "S0B", *PASS), Col("M23", "M23", strap=land),
        Gate("S0B", "S0T", *PASS), Col("I2", "I2", strap=pin(I2_COL)),
        Break(space=NARROW_SPACE),
        # restoring stage
        Col("CB", "CB"), Gate("C", "C", *RESTORE), Col("VSS", "VDD", space=PAD_SPACE, strap=wide),
        Gate("CB", "CB", *OUTPUT), Col("Z", "Z", strap=pin(Z_COL)),
    ]


def pin_offsets(drawing, xs):
    """Strap offset that centres each pin strap on its nearest Metal2 track."""
    rules = drawing.rules
    reach = (PIN_STRAP - rules["Cnt.a"]) / 2
    offsets = {}
    for net, index in PINS.items():
        track = round((xs[index] - drawing.template.site_width / 2) / drawing.template.site_width)
        offset = round(cmos.track_x(drawing, track) - xs[index], 6)
        if abs(offset) > reach + 1e-9:
            raise prim.LayoutError(f"{NAME}: the {net} strap is {offset:+.3f} from track {track}")
        offsets[index] = offset
    return offsets


# --- levels ------------------------------------------------------------------
# Select poly runs between the bands on three levels, under the column straps.
# A split finger takes its NMOS half up and its PMOS half down to the level of
# its net, so no two bars cross. S0B runs on the middle level through both
# first-level strips; the S0T halves leave them on the low and high levels.

LOW, MIDDLE, HIGH = 1.12, 1.735, 2.35
LINK = 2.30              # S0B and S1B back to the first inverter, under the VDD strap
PIN_TRACK = 3            # S0 and S1 pads
C_PAD, CB_PAD = 1.36, 1.85

# Metal2 lines, as row tracks, kept off tracks 3 to 5 where a router lands on the pins
S0T_LINE, C_LINE, LINK_LINE, S0B_LINE = 1, 2, 6, 7


def bar(drawing, x0, x1, y):
    half = drawing.rules["Gat.a"] / 2
    x0, x1 = sorted((x0, x1))
    return drawing.rect("GatPoly", x0 - half, y - half, x1 + half, y + half)


def poly_contact(drawing, x, y, net):
    """Contact on poly with its Metal1, upright."""
    rules = drawing.rules
    prim.contact(drawing, x, y, on="GatPoly", metal=False)
    side, end = rules["Cnt.a"] / 2, rules["Cnt.a"] / 2 + rules["M1.c1"]
    return drawing.rect("Metal1", x - side, y - end, x + side, y + end, net)


def riser(drawing, x, y_from, y_to, net):
    """Metal1 at a Via1 landing's width from a poly contact at y_from to a Via1 at y_to."""
    rules = drawing.rules
    half = (rules["V1.a"] + 2 * rules["V1.c"]) / 2
    via_end = rules["V1.a"] / 2 + rules["V1.c1"]
    contact_end = rules["Cnt.a"] / 2 + rules["M1.c1"]
    if y_to < y_from:
        return drawing.rect("Metal1", x - half, y_to - via_end, x + half, y_from + contact_end, net)
    return drawing.rect("Metal1", x - half, y_from - contact_end, x + half, y_to + via_end, net)


def pad(drawing, x_gate, x_pad, y, net):
    """Gate pad beside a finger at height y, holding a Via1 landing."""
    t, rules = drawing.template, drawing.rules
    prim.contact(drawing, x_pad, y, on="GatPoly", metal=False)
    bar(drawing, x_gate, x_pad, y)
    half = (rules["V1.a"] + 2 * rules["V1.c1"]) / 2
    return drawing.rect("Metal1", x_pad - t.pad_width / 2, y - half, x_pad + t.pad_width / 2, y + half, net)


def chain(drawing, strip, first, crossings):
    """Two-inverter select chain from its first column: the input pad beside the
    first finger on the pin track, and the middle net back from a contact beside
    the second finger to the first column."""
    t, rules = drawing.template, drawing.rules
    x = strip.x
    reach = rules["Gat.a"] / 2 + rules["Cnt.a"] / 2 + rules["Cnt.d"]
    wire = rules["M1.a"] / 2
    net_in, net_mid = strip.items[first + 1].n, strip.items[first].n
    pin = cmos.gate_pad(drawing, x(first + 1), round(x(first + 1) + reach, 6), PIN_TRACK, net_in)

    # the pad grows to the right until it holds a landing on a track, short of the last column
    cover = rules["V1.a"] / 2 + rules["V1.c"]
    track = cmos.track_x(drawing, int((pin[0] + cover - t.site_width / 2) // t.site_width + 1))
    limit = crossings[first + 4][0] - rules["M1.b"]
    if track + cover > limit + 1e-9:
        raise prim.LayoutError(f"{NAME}: the {net_in} pad reaches no Metal2 track")
    if track + cover > pin[2]:
        pin = drawing.rect("Metal1", pin[0], pin[1], track + cover, pin[3], net_in)
    contact_x = round(x(first + 3) - reach, 6)
    bar(drawing, contact_x, x(first + 3), LINK)
    contact = poly_contact(drawing, contact_x, LINK, net_mid)
    column = crossings[first]
    drawing.rect("Metal1", column[0], LINK - wire, contact[2], LINK + wire, net_mid)
    return pin


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    width = round(SITES * t.site_width, 6)

    x0 = round(cmos.end_column(drawing), 6)
    xs, _ = Strip(items(), x0=x0).place(t, rules)
    strip = Strip(items(pin_offsets(drawing, xs)), x0=x0)
    right = strip.bounds(t, rules)[1] + t.activ_side_margin
    if right > width + 1e-9:
        raise prim.LayoutError(f"{NAME}: the strip needs {right:.3f} um, more than {SITES} sites")
    cmos.frame(drawing, width)
    strip.draw(drawing)
    x = strip.x
    half = rules["Gat.a"] / 2
    wire = rules["M1.a"] / 2
    # a contact this far past a column clears the finger on the column's other side
    clear = round(half + rules["Gat.b"] + rules["Cnt.a"] / 2 + rules["Cnt.d"] - t.contacted_pitch / 2, 6)

    # crossings of the gap
    crossings = {}
    for index in (S0B_COL, S0T_COL, I0_COL, M01_B, I1_COL, M01_C, C1_COL, S1B_COL, S1T_COL, C2_COL,
                  M23_C, I3_COL, M23_D, I2_COL, CB_COL, Z_COL):
        low, high = strip.strap(index, "n"), strip.strap(index, "p")
        net = strip.items[index].n
        crossings[index] = drawing.rect("Metal1", low[0], low[1], high[2], high[3], net)

    def middle(a, b):
        """Halfway between the straps of two columns, on the grid."""
        return prim.snap((crossings[a][2] + crossings[b][0]) / 2, rules["grid"])

    x_bc = middle(I1_COL, M01_C)
    x_cd = middle(M23_C, I3_COL)
    x_de = middle(I2_COL, CB_COL)

    s0_box = chain(drawing, strip, S0B_COL, crossings)
    s1_box = chain(drawing, strip, S1B_COL, crossings)

    # --- first level, I0 and I1 ------------------------------------------------
    # S0B runs from the second S0 finger through the strip; S0T comes off its column.
    cmos.half_finger(drawing, x(B_LEFT), "n", MIDDLE + half)
    cmos.half_finger(drawing, x(B_LEFT), "p", HIGH - half)
    cmos.half_finger(drawing, x(B_RIGHT), "n", LOW + half)
    cmos.half_finger(drawing, x(B_RIGHT), "p", MIDDLE - half)
    s0t_x = round(x(S0T_COL) + clear, 6)
    bar(drawing, x(S0B_GATE), x_bc, MIDDLE)
    bar(drawing, s0t_x, x(B_LEFT), HIGH)
    bar(drawing, x(B_RIGHT), x_bc, LOW)
    contact = poly_contact(drawing, s0t_x, HIGH, "S0T")
    column = crossings[S0T_COL]
    drawing.rect("Metal1", column[0], contact[1], contact[2], contact[3], "S0T")

    # --- first level, I3 and I2 ------------------------------------------------
    cmos.half_finger(drawing, x(D_LEFT), "n", LOW + half)
    cmos.half_finger(drawing, x(D_LEFT), "p", MIDDLE - half)
    cmos.half_finger(drawing, x(D_RIGHT), "n", MIDDLE + half)
    cmos.half_finger(drawing, x(D_RIGHT), "p", HIGH - half)
    bar(drawing, x_cd, x(D_RIGHT), MIDDLE)
    bar(drawing, x_cd, x(D_LEFT), LOW)
    bar(drawing, x(D_RIGHT), x_de, HIGH)

    # S0T and S0B risers to their Metal2 lines
    s0t_y, s0b_y = t.track_y(S0T_LINE), t.track_y(S0B_LINE)
    for x_riser in (x_bc, x_cd):
        poly_contact(drawing, x_riser, LOW, "S0T")
        riser(drawing, x_riser, LOW, s0t_y, "S0T")
        prim.via(drawing, 1, x_riser, s0t_y, "S0T", lower_long="y", upper_long="x")
        poly_contact(drawing, x_riser, MIDDLE, "S0B")
        riser(drawing, x_riser, MIDDLE, s0b_y, "S0B")
        prim.via(drawing, 1, x_riser, s0b_y, "S0B", lower_long="y", upper_long="x")
    poly_contact(drawing, x_de, HIGH, "S0T")
    riser(drawing, x_de, HIGH, s0t_y, "S0T")
    prim.via(drawing, 1, x_de, s0t_y, "S0T", lower_long="y", upper_long="x")
    prim.via(drawing, 1, x(S0T_COL), s0t_y, "S0T", lower_long="y", upper_long="x")
    cmos.m2(drawing, "S0B", [(x_bc, s0b_y), (x_cd, s0b_y)])
    cmos.m2(drawing, "S0T", [(x(S0T_COL), s0t_y), (x_de, s0t_y)])

    # --- second level ----------------------------------------------------------
    # C1 hands S1B to the first S1 column on the low level, and S1T to a contact
    # in the break that Metal2 takes over the chain to the S1T column. C2 hands
    # S1T to that column on the low level and S1B to the second S1 finger.
    link_y, c_y = t.track_y(LINK_LINE), t.track_y(C_LINE)
    cmos.half_finger(drawing, x(C1_GATE), "n", LOW + half)
    cmos.half_finger(drawing, x(C1_GATE), "p", HIGH - half)
    s1b_x = round(x(S1B_COL) - clear, 6)
    s1t_x = middle(C1_COL, S1B_COL)
    bar(drawing, x(C1_GATE), s1b_x, LOW)
    bar(drawing, x(C1_GATE), s1t_x, HIGH)
    contact = poly_contact(drawing, s1b_x, LOW, "S1B")
    column = crossings[S1B_COL]
    drawing.rect("Metal1", contact[0], contact[1], column[2], contact[3], "S1B")
    poly_contact(drawing, s1t_x, HIGH, "S1T")
    riser(drawing, s1t_x, HIGH, link_y, "S1T")
    prim.via(drawing, 1, s1t_x, link_y, "S1T", lower_long="y", upper_long="x")
    prim.via(drawing, 1, x(S1T_COL), link_y, "S1T", lower_long="y", upper_long="x")
    cmos.m2(drawing, "S1T", [(s1t_x, link_y), (x(S1T_COL), link_y)])

    cmos.half_finger(drawing, x(C2_GATE), "n", LOW + half)
    cmos.half_finger(drawing, x(C2_GATE), "p", LINK - half)
    s1t_right = round(x(S1T_COL) + clear, 6)
    bar(drawing, x(C2_GATE), s1t_right, LOW)
    bar(drawing, x(C2_GATE), x(S1B_GATE), LINK)
    contact = poly_contact(drawing, s1t_right, LOW, "S1T")
    column = crossings[S1T_COL]
    drawing.rect("Metal1", column[0], contact[1], contact[2], contact[3], "S1T")

    # --- C, M01 and M23 on Metal2 ---------------------------------------------------
    for first, second, net in ((M01_B, M01_C, "M01"), (M23_C, M23_D, "M23")):
        for index in (first, second):
            prim.via(drawing, 1, x(index), link_y, net, lower_long="y", upper_long="x")
        cmos.m2(drawing, net, [(x(first), link_y), (x(second), link_y)])

    # restoring stage: C pad beside the C finger, CB pad beside the CB finger
    reach = rules["Gat.a"] / 2 + rules["Cnt.a"] / 2 + rules["Cnt.d"]
    c_x = round(x(C_GATE) + reach, 6)
    cb_x = round(x(CB_GATE) - reach, 6)
    c_pad = pad(drawing, x(C_GATE), c_x, C_PAD, "C")
    cb_pad = pad(drawing, x(CB_GATE), cb_x, CB_PAD, "CB")
    column = crossings[CB_COL]
    drawing.rect("Metal1", column[0], CB_PAD - wire, cb_pad[2], CB_PAD + wire, "CB")

    for index in (C1_COL, C2_COL):
        prim.via(drawing, 1, x(index), c_y, "C", lower_long="y", upper_long="x")

    # the C pad reaches right to the next Metal2 track, where C comes down
    cover = rules["V1.a"] / 2 + rules["V1.c"]
    c_track = cmos.track_x(drawing, round((c_x - t.site_width / 2) / t.site_width + 0.5))
    if c_track + cover > crossings[Z_COL][0] - rules["M1.b"] + 1e-9:
        raise prim.LayoutError(f"{NAME}: the C pad cannot reach track {c_track}")
    drawing.rect("Metal1", c_pad[0], c_pad[1], max(c_pad[2], c_track + cover), c_pad[3], "C")
    prim.via(drawing, 1, c_track, C_PAD, "C", lower_long="y", upper_long="y")
    cmos.m2(drawing, "C", [(x(C1_COL), c_y), (c_track, c_y), (c_track, C_PAD)])

    drawing.pin("Metal1", "S0", s0_box)
    drawing.pin("Metal1", "S1", s1_box)
    for index, net in ((I0_COL, "I0"), (I1_COL, "I1"), (I2_COL, "I2"), (I3_COL, "I3"), (Z_COL, "Z")):
        drawing.pin("Metal1", net, crossings[index])
    return drawing
