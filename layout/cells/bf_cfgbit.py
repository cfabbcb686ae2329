# ----------------------------------------------------------------------------
# bf_cfgbit.py  configuration bit with write and read gates
# ----------------------------------------------------------------------------

import gdstk

from layout import cmos
from layout import primitives as prim
from layout.cmos import Break, Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_cfgbit"
PORTS = {"WL": "INPUT", "BL": "INPUT", "RWL": "INPUT", "RBL": "OUTPUT TRISTATE",
         "Q": "OUTPUT", "QB": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 16

WRITE = (0.40, 0.60)     # word-line inverters, write gate, keeper, forward inverter
OUTPUT = (0.50, 0.75)    # Q and QB stages, read inverter, read gate

# --- strip -----------------------------------------------------------------------------
# Four islands, in this order: write gate, keeper and forward inverter; WLB
# inverter and Q stage; QB stage; RWLB inverter and read path.

BL_COL, WRITE_GATE, S_COL, KEEP_GATE, STACK_COL, KEEP_DATA, KEEP_SUPPLY, FORWARD, SB_COL = range(9)
WLB_COL, WLB_INV, Q_SUPPLY, Q_STAGE, Q_COL = range(10, 15)
QB_SUPPLY, QB_STAGE, QB_COL = range(16, 19)
RWLB_COL, RWLB_INV, READ_SUPPLY, READ_INV, RD_COL, READ_GATE, RBL_COL = range(20, 27)

# Column spaces. The BL space makes room for the supply shields between BL and
# S, and with the keeper supply's puts the WLB and QB columns beside their
# Metal2 tracks.
BL_SPACE     = 0.33      # BL
STACK_SPACE  = 0.05      # KN and KP: keeper WLB contact clear of the SB finger
KEEP_SPACE   = 0.025     # keeper supply
Q_SPACE      = 0.02      # Q-stage supply: its SB contact clear of the WL finger
READ_SPACE   = 0.02      # read supply: RWL contact clear of the SB finger
RWLB_SPACE   = 0.18      # RWLB: the rest of the sixteenth site, RBL ends the cell


def items(straps=None):
    straps = straps or {}
    return [
        # write gate, keeper, forward inverter
        Col("BL", "BL", space=BL_SPACE, strap=straps.get(BL_COL)),
        Gate("WL", "WLB", *WRITE),
        Col("S", "S"),
        Gate("WLB", "WL", *WRITE),
        Col(space=STACK_SPACE),
        Gate("SB", "SB", *WRITE),
        Col("VSS", "VDD", space=KEEP_SPACE, strap=straps.get(KEEP_SUPPLY)),
        Gate("S", "S", *WRITE),
        Col("SB", "SB"),
        Break(),
        # WLB inverter, Q stage
        Col("WLB", "WLB", strap=straps.get(WLB_COL)),
        Gate("WL", "WL", *WRITE),
        Col("VSS", "VDD", space=Q_SPACE, strap=straps.get(Q_SUPPLY)),
        Gate("SB", "SB", *OUTPUT),
        Col("Q", "Q"),
        Break(),
        # QB stage
        Col("VSS", "VDD"),
        Gate("Q", "Q", *OUTPUT),
        Col("QB", "QB", strap=straps.get(QB_COL)),
        Break(),
        # RWLB inverter, read inverter, read gate
        Col("RWLB", "RWLB", space=RWLB_SPACE),
        Gate("RWL", "RWL", *WRITE),
        Col("VSS", "VDD", space=READ_SPACE, strap=straps.get(READ_SUPPLY)),
        Gate("SB", "SB", *OUTPUT),
        Col("RD", "RD", strap=straps.get(RD_COL)),
        Gate("RWL", "RWLB", *OUTPUT),
        Col("RBL", "RBL", strap=straps.get(RBL_COL)),
    ]


# --- lanes and tracks ------------------------------------------------------------------
# Metal1 runs between the bands on the two gate-pad tracks and on a lane along
# each band, which a strap reaches without crossing the pads. The strip grows a
# short strap towards the pads, so a strap under a lane is drawn wide enough
# that it does not grow.

LANE_STRAP = 0.32
PAD_WIDTH  = 0.315       # Via1 landing with M1.d at the landing's height

# Metal2 tracks from the left side
WL_TRACK       = 1       # WL drop to the write gate and keeper
WLB_TRACK      = 6       # WLB jumper
WLB_INV_TRACK  = 7       # WL drop to the WLB inverter
Q_TRACK        = 9       # Q pin
QB_TRACK       = 10      # QB jumper and pin
RWL_TRACK      = 13      # RWL drop

# Gate contacts beside their fingers, positive to the right
KEEP_SHIFT     = 0.05    # keeper SB contact
READ_SHIFT     = -0.10   # read inverter SB contact
RWL_SHIFT      = -0.05   # read gate RWL contact
INVERTER_SHIFT = 0.10    # WLB inverter WL contact


def lanes(t, rules):
    wire = rules["M1.a"] / 2
    return {
        "n": round(t.nmos_strap_top - wire, 6),
        "p": round(t.pmos_strap_bottom + wire, 6),
        "low": t.track_y(3),
        "high": t.track_y(4),
    }


def contact_y(t, rules, band, width):
    """Height of a gate contact on the lane beside a band, Cnt.e clear of a
    device of the given width, and on the P side Gat.b clear of the upper pads."""
    reach = rules["Cnt.e"] + rules["Cnt.a"] / 2
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    if band == "n":
        return round(max(t.nmos_strap_top - rules["M1.a"] / 2, t.nmos_bottom + width + reach), 6)
    gap = rules["Gat.d"] + pad
    return round(min(t.pmos_top - width - max(reach, gap), t.track_y(4) + 2 * pad + rules["Gat.b"]), 6)


# --- drawing helpers ---------------------------------------------------------------------

def poly(drawing, x0, y0, x1, y1):
    return drawing.rect("GatPoly", x0, y0, x1, y1)


def poly_contact(drawing, x, y, net, upright=True):
    """Contact on gate poly with its Metal1 cover, long in y when upright."""
    rules = drawing.rules
    prim.contact(drawing, x, y, on="GatPoly", metal=False)
    side, end = rules["Cnt.a"] / 2, rules["Cnt.a"] / 2 + rules["M1.c1"]
    if upright:
        return drawing.rect("Metal1", x - side, y - end, x + side, y + end, net)
    return drawing.rect("Metal1", x - end, y - side, x + end, y + side, net)


def stub(drawing, x_gate, x, y):
    """Poly from a finger to a contact beside it, the contact pad high, so that
    no notch is left between the pad and the finger."""
    rules = drawing.rules
    half, pad = rules["Gat.a"] / 2, rules["Cnt.a"] / 2 + rules["Cnt.d"]
    x0, x1 = sorted((x_gate, x))
    return poly(drawing, x0 - half, y - pad, x1 + half, y + pad)


def riser(drawing, strap, x, y, net):
    """Metal1 from a strap to the lane at height y."""
    half = drawing.rules["M1.a"] / 2
    if y > strap[3]:
        return drawing.rect("Metal1", x - half, strap[1], x + half, y + half, net)
    return drawing.rect("Metal1", x - half, y - half, x + half, strap[3], net)


def via_pad(drawing, x, y, net, left=None):
    """Metal1 of a Via1 landing with M1.d, long in x; left pins its left edge."""
    rules = drawing.rules
    high = rules["V1.a"] / 2 + rules["V1.c1"]
    x0 = x - PAD_WIDTH / 2 if left is None else left
    return drawing.rect("Metal1", x0, y - high, x0 + PAD_WIDTH, y + high, net)


def strap_via(drawing, strap, band, x, net):
    """Via1 at the inner end of a strap, its cover inside the strap; returns the cover."""
    end = drawing.rules["V1.a"] / 2 + drawing.rules["V1.c1"]
    y = strap[3] - end if band == "n" else strap[1] + end
    return prim.via(drawing, 1, x, y, net, lower_long="y", upper_long="y")[0]


def jumper(drawing, strip, index, x, net, via_y=()):
    """Metal2 on a track from the N strap of a column to its P strap, with Via1
    at any further heights; returns the Metal1 cover on the N strap."""
    low = strap_via(drawing, strip.strap(index, "n"), "n", x, net)
    high = strap_via(drawing, strip.strap(index, "p"), "p", x, net)
    for y in via_y:
        prim.via(drawing, 1, x, y, net, lower_long="y", upper_long="y")
    cmos.m2(drawing, net, [(x, (low[1] + low[3]) / 2), (x, (high[1] + high[3]) / 2)])
    return low


def drop(drawing, x, net, y, lower_long="y"):
    """Via2 from a word line down a Metal2 drop to a Via1 at height y."""
    t = drawing.template
    line_y = t.track_y(t.word_line_tracks[net])
    prim.via(drawing, 2, x, line_y, net, lower_long="y", upper_long="x")
    cmos.m2(drawing, net, [(x, line_y), (x, y)])
    prim.via(drawing, 1, x, y, net, lower_long=lower_long, upper_long="y")


def label(drawing, layer, net, point):
    number, texttype = drawing.layers[layer + ".text"]
    drawing.cell.add(gdstk.Label(net, point, layer=number, texttype=texttype))
    drawing.labels.append((layer, net, *point))


# --- cell --------------------------------------------------------------------------------

def place_straps(drawing, xs, width):
    """Strap (width, offset) of every column that carries a Via1 or lies under a lane."""
    t, rules = drawing.template, drawing.rules
    contact = rules["Cnt.a"] / 2
    cover = rules["V1.a"] / 2 + rules["V1.c"]

    def reach(index, x_track, least=0.0):
        x = xs[index]
        low, high = min(x - contact, x_track - cover), max(x + contact, x_track + cover)
        grow = max(0.0, least - (high - low)) / 2
        low, high = low - grow, high + grow
        return round(high - low, 6), round((high + low) / 2 - x, 6)

    rd_track = round(width - t.bit_line_offsets["RBL"] - t.site_width, 6)
    rd_offset = round(rd_track + cover - LANE_STRAP / 2 - xs[RD_COL], 6)
    rbl_left = round(xs[RD_COL] + rd_offset + LANE_STRAP / 2 + rules["M1.b"], 6)
    rbl_right = round(width - rules["M1.b"] / 2, 6)
    return {
        BL_COL: reach(BL_COL, t.bit_line_offsets["BL"]),
        KEEP_SUPPLY: (LANE_STRAP, 0.0),
        WLB_COL: reach(WLB_COL, cmos.track_x(drawing, WLB_TRACK), LANE_STRAP),
        Q_SUPPLY: (LANE_STRAP, 0.0),
        QB_COL: reach(QB_COL, cmos.track_x(drawing, QB_TRACK), LANE_STRAP),
        READ_SUPPLY: (LANE_STRAP, 0.0),
        RD_COL: (LANE_STRAP, rd_offset),
        RBL_COL: (round(rbl_right - rbl_left, 6), round((rbl_left + rbl_right) / 2 - xs[RBL_COL], 6)),
    }


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    width = round(SITES * t.site_width, 6)
    cmos.frame(drawing, width)

    x0 = round(t.activ_side_margin + rules["Cnt.a"] / 2 + rules["Cnt.c"], 6)
    xs, _ = Strip(items(), x0=x0).place(t, rules)
    if abs(xs[RBL_COL] + x0 - width) > 1e-6:
        raise prim.LayoutError(f"{NAME}: the RBL column at {xs[RBL_COL]} does not end the cell")
    strip = Strip(items(place_straps(drawing, xs, width)), x0=x0)
    strip.draw(drawing)

    draw_write(drawing, strip)
    draw_storage(drawing, strip)
    draw_outputs(drawing, strip)
    draw_read(drawing, strip, width)
    draw_lines(drawing, strip, width)
    return drawing


# --- write gate and clocked keeper pair ------------------------------------------------------
# The write NMOS and the keeper PMOS take WL, joined on poly along the upper pad
# track; the write PMOS and the keeper NMOS take WLB, joined by Metal1 that drops
# past the WL pad at the left side and runs the lower track.

def draw_write(drawing, strip):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    half = rules["Gat.a"] / 2
    wire = rules["M1.a"] / 2
    cover = rules["V1.a"] / 2 + rules["V1.c"]
    x_i, x_j = strip.x(WRITE_GATE), strip.x(KEEP_GATE)

    # WL on poly, one contact under the drop
    wl_track = cmos.track_x(drawing, WL_TRACK)
    wl_pad = via_pad(drawing, wl_track, lane["high"], "WL", left=wl_track + cover - PAD_WIDTH)
    wl_x = round(wl_pad[0] + rules["Cnt.a"] / 2, 6)
    cmos.half_finger(drawing, x_i, "n", lane["high"] + half)
    stub(drawing, x_i, wl_x, lane["high"])
    poly(drawing, x_i - half, lane["high"] - half, x_j + half, lane["high"] + half)
    cmos.half_finger(drawing, x_j, "p", lane["high"] - half)
    prim.contact(drawing, wl_x, lane["high"], on="GatPoly", metal=False)
    drop(drawing, wl_track, "WL", lane["high"])

    # WLB on Metal1
    wlb_x = round(wl_pad[0] - rules["M1.b"] - wire, 6)
    wlb_y = contact_y(t, rules, "p", WRITE[1])
    cmos.half_finger(drawing, x_i, "p", wlb_y)
    stub(drawing, x_i, wlb_x, wlb_y)
    top = poly_contact(drawing, wlb_x, wlb_y, "WLB")
    cmos.half_finger(drawing, x_j, "n", lane["low"] + half)
    poly_contact(drawing, x_j, lane["low"], "WLB", upright=False)
    cmos.m1(drawing, "WLB", [(wlb_x, top[3] - wire), (wlb_x, lane["low"]),
                             (cmos.track_x(drawing, WLB_TRACK), lane["low"])])


# --- storage node and SB --------------------------------------------------------------------
# S reaches the forward inverter on both lanes and its finger joins the two. SB
# leaves its P drain along the upper track to every SB gate, and its N drain
# along the N lane to the Q stage, whose finger joins the two.

def draw_storage(drawing, strip):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    contact = rules["Cnt.a"] / 2
    wire = rules["M1.a"] / 2
    x = strip.x

    # A BL edge couples into S across the write gate. Supply strips between the
    # BL and S columns, short of the WL and WLB metal, hold the wiring between
    # the two nets to about 0.01 fF.
    left = strip.strap(BL_COL, "n")[2]
    right = strip.strap(S_COL, "n")[0]
    middle = round((left + right) / 2, 6)
    drawing.rect("Metal1", middle - wire, 0, middle + wire, lane["low"] - wire - rules["M1.b"], "VSS")
    drawing.rect("Metal1", middle - wire, lane["p"] - wire, middle + wire, t.bit_pitch, "VDD")

    # S, labelled for the retention bench
    riser(drawing, strip.strap(S_COL, "n"), x(S_COL), lane["n"], "S")
    riser(drawing, strip.strap(S_COL, "p"), x(S_COL), lane["p"], "S")
    x_f = round(x(SB_COL) - wire - rules["M1.b"] - contact, 6)
    for band in ("n", "p"):
        y = contact_y(t, rules, band, WRITE[0] if band == "n" else WRITE[1])
        stub(drawing, x(FORWARD), x_f, y)
        poly_contact(drawing, x_f, y, "S")
        box = cmos.m1(drawing, "S", [(x(S_COL), lane[band]), (x_f, lane[band])])[0]
        if band == "n":
            label(drawing, "Metal1", "S", ((box[0] + box[2]) / 2, lane[band]))

    # SB
    riser(drawing, strip.strap(SB_COL, "n"), x(SB_COL), lane["n"], "SB")
    riser(drawing, strip.strap(SB_COL, "p"), x(SB_COL), lane["high"], "SB")
    x_d = round(x(KEEP_DATA) + KEEP_SHIFT, 6)
    stub(drawing, x(KEEP_DATA), x_d, lane["high"])
    poly_contact(drawing, x_d, lane["high"], "SB")

    x_qn = round(x(Q_COL) - wire - rules["M1.b"] - contact - rules["M1.c1"], 6)
    q_y = contact_y(t, rules, "n", OUTPUT[0])
    stub(drawing, x(Q_STAGE), x_qn, q_y)
    poly_contact(drawing, x_qn, q_y, "SB", upright=False)
    poly_contact(drawing, x(Q_STAGE), lane["high"], "SB")
    cmos.m1(drawing, "SB", [(x(SB_COL), lane["n"]), (x_qn, lane["n"])])

    x_g = round(x(READ_INV) + READ_SHIFT, 6)
    stub(drawing, x(READ_INV), x_g, lane["high"])
    poly_contact(drawing, x_g, lane["high"], "SB")
    cmos.m1(drawing, "SB", [(x_d, lane["high"]), (x_g, lane["high"])])


# --- WLB inverter, Q and QB ------------------------------------------------------------------
# WLB comes down a jumper to the lower track. WL reaches the inverter's gate
# above the upper track. Q runs the lower track and the P lane to the QB stage,
# whose finger joins them.

def draw_outputs(drawing, strip):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    x = strip.x

    # WLB inverter
    jumper(drawing, strip, WLB_COL, cmos.track_x(drawing, WLB_TRACK), "WLB", via_y=[lane["low"]])
    wl_track = cmos.track_x(drawing, WLB_INV_TRACK)
    wl_y = contact_y(t, rules, "p", OUTPUT[1])
    wl_x = round(x(WLB_INV) + INVERTER_SHIFT, 6)
    stub(drawing, x(WLB_INV), wl_x, wl_y)
    poly_contact(drawing, wl_x, wl_y, "WL", upright=False)
    via_pad(drawing, wl_track, wl_y, "WL", left=wl_x)
    drop(drawing, wl_track, "WL", wl_y)

    # Q, with its pin on the lower track
    riser(drawing, strip.strap(Q_COL, "n"), x(Q_COL), lane["low"], "Q")
    riser(drawing, strip.strap(Q_COL, "p"), x(Q_COL), lane["p"], "Q")
    q_y = contact_y(t, rules, "p", OUTPUT[1])
    poly_contact(drawing, x(QB_STAGE), lane["low"], "Q", upright=False)
    poly_contact(drawing, x(QB_STAGE), q_y, "Q", upright=False)
    cmos.m1(drawing, "Q", [(x(Q_COL), lane["low"]), (x(QB_STAGE), lane["low"])])
    cmos.m1(drawing, "Q", [(x(Q_COL), lane["p"]), (x(QB_STAGE), lane["p"])])
    q_track = cmos.track_x(drawing, Q_TRACK)
    q_pin = via_pad(drawing, q_track, lane["low"], "Q")
    drawing.rect("Metal1", x(Q_COL), q_pin[1], q_pin[0], q_pin[3], "Q")   # no notch to the riser
    drawing.pin("Metal1", "Q", q_pin)

    # QB, pinned at the jumper's landing
    qb_pin = jumper(drawing, strip, QB_COL, cmos.track_x(drawing, QB_TRACK), "QB")
    drawing.pin("Metal1", "QB", qb_pin)


# --- read path -------------------------------------------------------------------------------
# RWLB runs the lower track and the P lane and joins past the read inverter,
# where it turns down to the read gate's PMOS. RWL comes down a drop onto the N
# lane from the RWLB inverter to the read gate's NMOS.

def draw_read(drawing, strip, width):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    half = rules["Gat.a"] / 2
    contact = rules["Cnt.a"] / 2
    wire = rules["M1.a"] / 2
    x = strip.x

    # RWLB
    riser(drawing, strip.strap(RWLB_COL, "n"), x(RWLB_COL), lane["low"], "RWLB")
    riser(drawing, strip.strap(RWLB_COL, "p"), x(RWLB_COL), lane["p"], "RWLB")
    x_join = round(x(READ_INV) + READ_SHIFT + contact + rules["M1.b"] + wire, 6)
    cmos.m1(drawing, "RWLB", [(x(RWLB_COL), lane["low"]), (x_join, lane["low"]),
                              (x_join, lane["p"]), (x(RWLB_COL), lane["p"])])
    x_h = x(READ_GATE)
    cmos.half_finger(drawing, x_h, "p", lane["high"] - half)
    poly_contact(drawing, x_h, lane["high"], "RWLB", upright=False)
    cmos.m1(drawing, "RWLB", [(x_join, lane["high"]), (x_h, lane["high"])])

    # RWL, the drop's landing filled to the contact so that no notch is left
    rwl_y = contact_y(t, rules, "n", OUTPUT[0])
    x_b = round(x(RWLB_COL) + wire + rules["M1.b"] + contact + rules["M1.c1"], 6)
    stub(drawing, x(RWLB_INV), x_b, rwl_y)
    poly_contact(drawing, x_b, rwl_y, "RWL", upright=False)
    x_hn = round(x_h + RWL_SHIFT, 6)
    cmos.half_finger(drawing, x_h, "n", rwl_y + half)
    stub(drawing, x_h, x_hn, rwl_y)
    poly_contact(drawing, x_hn, rwl_y, "RWL", upright=False)
    cmos.m1(drawing, "RWL", [(x_b, lane["n"]), (x_hn, lane["n"])])
    rwl_track = cmos.track_x(drawing, RWL_TRACK)
    drop(drawing, rwl_track, "RWL", lane["n"], lower_long="x")
    end = rules["V1.a"] / 2 + rules["V1.c"]
    drawing.rect("Metal1", x_b, lane["n"] - end, rwl_track, lane["n"] + end, "RWL")

    # RD on the track beside RBL
    rd_track = round(width - t.bit_line_offsets["RBL"] - t.site_width, 6)
    jumper(drawing, strip, RD_COL, rd_track, "RD")


# --- bit and word lines ----------------------------------------------------------------------

def draw_lines(drawing, strip, width):
    t, rules = drawing.template, drawing.rules
    inset = t.config_pin_inset
    half = rules["Mn.a"] / 2
    for net in ("WL", "RWL"):
        y = t.track_y(t.word_line_tracks[net])
        box = drawing.rect(t.word_line_layer, inset, y - half, width - inset, y + half, net)
        drawing.pin(t.word_line_layer, net, box)

    bit_lines = {"BL": (t.bit_line_offsets["BL"], BL_COL),
                 "RBL": (round(width - t.bit_line_offsets["RBL"], 6), RBL_COL)}
    for net, (x, index) in bit_lines.items():
        box = drawing.rect(t.bit_line_layer, x - half, inset, x + half, t.bit_pitch - inset, net)
        drawing.pin(t.bit_line_layer, net, box)
        for band in ("n", "p"):
            strap_via(drawing, strip.strap(index, band), band, x, net)
