# ----------------------------------------------------------------------------
# bf_cfgbit.py  configuration bit with a clocked keeper
# ----------------------------------------------------------------------------

import gdstk

from layout import cmos
from layout import primitives as prim
from layout.cmos import Break, Col, Gate, Strip
from layout.primitives import Drawing

NAME = "bf_cfgbit"
PORTS = {"WL": "INPUT", "BL": "INPUT", "RWL": "INPUT", "RWLB": "INPUT",
         "RBL": "OUTPUT TRISTATE", "Q": "OUTPUT", "QB": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 10

INVERTER = (0.30, 0.45)   # word-line inverter, WL to WLB
WRITE    = (0.40, 0.40)   # write gate
KEEPER   = (0.30, 0.30)   # clocked keeper
FORWARD  = (0.40, 0.60)   # forward inverter, S to QB
OUTPUT   = (0.50, 0.75)   # Q stage
READ     = (0.40, 0.60)   # read gate

# --- strip -----------------------------------------------------------------------------
# Two islands: write gate, keeper and forward inverter; word-line inverter, Q
# stage and read gate, the two inverters on one supply column.

BL_COL, WRITE_GATE, S_COL, KEEP_GATE, STACK_COL, KEEP_DATA, KEEP_SUPPLY, FORWARD_GATE, QB_COL = range(9)
WLB_COL, INVERT_GATE, Q_SUPPLY, Q_STAGE, Q_COL, READ_GATE, RBL_COL = range(10, 17)

# The BL space holds the WL landing and the supply shields between BL and S.
# The break space puts the RBL column at the right end of the cell.
BL_SPACE    = 0.32
BREAK_SPACE = 0.09


def items(straps=None):
    straps = straps or {}
    return [
        # write gate, keeper, forward inverter
        Col("BL", "BL", space=BL_SPACE, strap=straps.get(BL_COL)),
        Gate("WL", "WLB", *WRITE),
        Col("S", "S"),
        Gate("WLB", "WL", *KEEPER),
        Col(),
        Gate("QB", "QB", *KEEPER),
        Col("VSS", "VDD", strap=straps.get(KEEP_SUPPLY)),
        Gate("S", "S", *FORWARD),
        Col("QB", "QB", strap=straps.get(QB_COL)),
        Break(space=BREAK_SPACE),
        # word-line inverter, Q stage, read gate
        Col("WLB", "WLB", strap=straps.get(WLB_COL)),
        Gate("WL", "WL", *INVERTER),
        Col("VSS", "VDD", strap=straps.get(Q_SUPPLY)),
        Gate("QB", "QB", *OUTPUT),
        Col("Q", "Q"),
        Gate("RWL", "RWLB", *READ),
        Col("RBL", "RBL", strap=straps.get(RBL_COL)),
    ]


# --- lanes and tracks ------------------------------------------------------------------
# Metal1 runs between the bands on a lane along each band and on the two
# gate-pad tracks. A supply or bit-line strap under a lane is drawn wide, so
# that it meets M1.d without growing towards the lane.

LANE_STRAP = 0.32
PAD_WIDTH  = 0.315       # Via1 landing with M1.d at the landing's height

# Metal2 tracks from the left side
WL_TRACK     = 1         # WL drop to the write gate
WLB_TRACK    = 2         # WLB drop to the write gate and keeper
INVERT_TRACK = 4         # WL drop to the word-line inverter
QB_TRACK     = 5         # QB column join and pin
JOIN_TRACK   = 6         # WLB column join, up to the WLB segment
RWL_TRACK    = 7         # RWL drop
RWLB_TRACK   = 8         # RWLB drop, and the Q pin below it

# Gate contacts beside their fingers, positive to the right
WRITE_SHIFT   = -0.11    # WL and WLB contacts of the write gate, under the WL drop
KEEP_SHIFT    = -0.085   # keeper WLB contact, Gat.b clear of the QB finger
DATA_SHIFT    = 0.085    # keeper QB contact, Gat.b clear of the keeper finger
FORWARD_SHIFT = 0.09     # forward inverter S contacts, Gat.b clear of the keeper's QB contact
INVERT_SHIFT  = -0.14    # inverter WL contact, clear of the RWL landing
STAGE_SHIFT   = -0.11    # Q-stage QB contact, Gat.b clear of the inverter finger
READ_SHIFT    = -0.115   # read-gate contacts, Gat.b clear of the Q-stage finger


def lanes(t, rules):
    wire = rules["M1.a"] / 2
    return {
        "n": round(t.nmos_strap_top - wire, 6),
        "p": round(t.pmos_strap_bottom + wire, 6),
        "low": t.track_y(3),
        "high": t.track_y(4),
    }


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


def side_contact(drawing, x_gate, shift, y, net, upright=True):
    """Gate contact shift beside its finger at height y; returns its Metal1."""
    x = round(x_gate + shift, 6)
    stub(drawing, x_gate, x, y)
    return poly_contact(drawing, x, y, net, upright)


def riser(drawing, strap, x, y, net):
    """Metal1 from a strap to the lane at height y."""
    half = drawing.rules["M1.a"] / 2
    if y > strap[3]:
        return drawing.rect("Metal1", x - half, strap[1], x + half, y + half, net)
    return drawing.rect("Metal1", x - half, y - half, x + half, strap[3], net)


def via_pad(drawing, x, y, net, left=None, width=PAD_WIDTH):
    """Metal1 of a Via1 landing, long in x; left pins its left edge."""
    rules = drawing.rules
    high = rules["V1.a"] / 2 + rules["V1.c1"]
    x0 = x - width / 2 if left is None else left
    return drawing.rect("Metal1", x0, y - high, x0 + width, y + high, net)


def strap_via(drawing, strap, band, x, net):
    """Via1 at the inner end of a strap, its cover inside the strap; returns the cover."""
    end = drawing.rules["V1.a"] / 2 + drawing.rules["V1.c1"]
    y = strap[3] - end if band == "n" else strap[1] + end
    return prim.via(drawing, 1, x, y, net, lower_long="y", upper_long="y")[0]


def drop(drawing, x, net, y, lower_long="y"):
    """Via2 from a word line down a Metal2 drop to a Via1 at height y, the drop
    lengthened past the Via1 where it would fall short of Mn.d."""
    t, rules = drawing.template, drawing.rules
    line_y = t.track_y(t.word_line_tracks[net])
    prim.via(drawing, 2, x, line_y, net, lower_long="y", upper_long="x")
    prim.via(drawing, 1, x, y, net, lower_long=lower_long, upper_long="y")
    end = rules["Vn.a"] / 2 + rules["Vn.c1"]
    low, high = min(line_y, y) - end, max(line_y, y) + end
    short = rules["Mn.d"] / rules["Mn.a"] - (high - low)
    if short > 0:
        grown = prim.snap(short + rules["grid"] / 2, rules["grid"])
        low, high = (low - grown, high) if y < line_y else (low, high + grown)
    half = rules["Mn.a"] / 2
    return drawing.rect("Metal2", x - half, low, x + half, high, net)


def label(drawing, layer, net, point):
    number, texttype = drawing.layers[layer + ".text"]
    drawing.cell.add(gdstk.Label(net, point, layer=number, texttype=texttype))
    drawing.labels.append((layer, net, *point))


# --- cell --------------------------------------------------------------------------------

def place_straps(drawing, xs, width):
    """Strap (width, offset) of the columns that carry a Via1 or lie under a lane."""
    t, rules = drawing.template, drawing.rules
    contact = rules["Cnt.a"] / 2
    cover = rules["V1.a"] / 2 + rules["V1.c"]
    side = rules["M1.b"] / 2

    # BL from the side to past its Via1, so that the strap stays short of the WL landing
    bl_left = side
    bl_right = round(max(xs[BL_COL] + contact, t.bit_line_offsets["BL"] + cover), 6)

    # RBL from its Via1 leftwards, over the read gate
    rbl_right = round(max(xs[RBL_COL] + contact, width - t.bit_line_offsets["RBL"] + cover), 6)
    rbl_left = round(min(xs[RBL_COL] - contact, rbl_right - LANE_STRAP), 6)

    def span(left, right, x):
        return round(right - left, 6), round((left + right) / 2 - x, 6)

    # QB and WLB join their bands on Metal2, so their straps reach a track on the right
    def joined(index, track):
        return span(xs[index] - contact, cmos.track_x(drawing, track) + rules["V1.a"] / 2 + rules["V1.c"],
                    xs[index])

    wlb_right = joined(WLB_COL, JOIN_TRACK)
    supply_left = xs[WLB_COL] + wlb_right[1] + wlb_right[0] / 2 + rules["M1.b"]
    supply_offset = max(0.0, round(supply_left + LANE_STRAP / 2 - xs[Q_SUPPLY], 6))

    return {
        BL_COL: span(bl_left, bl_right, xs[BL_COL]),
        KEEP_SUPPLY: (LANE_STRAP, 0.0),
        QB_COL: joined(QB_COL, QB_TRACK),
        WLB_COL: wlb_right,
        Q_SUPPLY: (LANE_STRAP, supply_offset),
        RBL_COL: span(rbl_left, rbl_right, xs[RBL_COL]),
    }


def draw(template):
    t = template
    drawing = Drawing(NAME, t)
    rules = drawing.rules
    width = round(SITES * t.site_width, 6)
    cmos.frame(drawing, width)

    x0 = round(cmos.end_column(drawing), 6)
    xs, _ = Strip(items(), x0=x0).place(t, rules)
    if abs(xs[RBL_COL] + x0 - width) > 1e-6:
        raise prim.LayoutError(f"{NAME}: the RBL column at {xs[RBL_COL]} does not end the cell")
    strip = Strip(items(place_straps(drawing, xs, width)), x0=x0)
    strip.draw(drawing)

    draw_write(drawing, strip)
    draw_storage(drawing, strip)
    draw_inverter(drawing, strip)
    draw_output(drawing, strip, width)
    draw_lines(drawing, strip, width)
    return drawing


# --- write gate and keeper word lines --------------------------------------------------------
# The write NMOS and the keeper PMOS take WL, joined by poly along the upper
# pad track. The write PMOS and the keeper NMOS take WLB, the bit's own
# complement of WL, joined by Metal1 that comes down beside the write gate and
# runs the lower track across the S column. Both contacts of the write gate
# sit under the WL drop.

def draw_write(drawing, strip):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    half = rules["Gat.a"] / 2
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    cover = rules["V1.a"] / 2 + rules["V1.c"]
    x_w, x_k = strip.x(WRITE_GATE), strip.x(KEEP_GATE)
    wl_track = cmos.track_x(drawing, WL_TRACK)
    wlb_track = cmos.track_x(drawing, WLB_TRACK)

    # WL on poly, its contact on the N lane and its landing stopped short of the S column
    cmos.half_finger(drawing, x_w, "n", lane["high"] + half)
    poly(drawing, x_w - half, lane["high"] - half, x_k + half, lane["high"] + half)
    cmos.half_finger(drawing, x_k, "p", lane["high"] - half)
    side_contact(drawing, x_w, WRITE_SHIFT, lane["n"], "WL")
    via_pad(drawing, wl_track, lane["n"], "WL", left=wl_track + cover - PAD_WIDTH)
    drop(drawing, wl_track, "WL", lane["n"])

    # WLB on Metal1
    cmos.half_finger(drawing, x_w, "p", lane["p"] - pad)
    top = side_contact(drawing, x_w, WRITE_SHIFT, lane["p"], "WLB")
    cmos.half_finger(drawing, x_k, "n", lane["low"] + pad)
    bottom = side_contact(drawing, x_k, KEEP_SHIFT, lane["low"], "WLB", upright=False)
    x_down = (top[0] + top[2]) / 2
    cmos.m1(drawing, "WLB", [(x_down, top[3] - rules["M1.a"] / 2), (x_down, lane["low"]),
                             (bottom[2] - rules["M1.a"] / 2, lane["low"])])
    via_pad(drawing, wlb_track, lane["low"], "WLB")
    drop(drawing, wlb_track, "WLB", lane["low"])


# --- storage node and QB ------------------------------------------------------------------
# S leaves its column on both lanes for the forward inverter, whose finger
# joins the two. QB joins its two straps on Metal2, so that WL can cross the
# column below the pad tracks. It leaves the keeper on the upper pad track,
# takes the pin where it meets the Metal2, and reaches the Q stage along the P
# lane.

def draw_storage(drawing, strip):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    contact = rules["Cnt.a"] / 2
    wire = rules["M1.a"] / 2
    x = strip.x

    # A BL edge couples into S across the write gate. Supply strips between the
    # BL and S columns, short of the WL and WLB metal, keep the two nets apart.
    left = strip.strap(BL_COL, "n")[2]
    right = strip.strap(S_COL, "n")[0]
    middle = round((left + right) / 2, 6)
    landing = rules["V1.a"] / 2 + rules["V1.c1"]
    vss_top = round(lane["n"] - landing - rules["M1.b"], 6)
    vdd_bottom = round(lane["p"] + contact + rules["M1.c1"] + rules["M1.b"], 6)
    drawing.rect("Metal1", middle - wire, 0, middle + wire, vss_top, "VSS")
    drawing.rect("Metal1", middle - wire, vdd_bottom, middle + wire, t.bit_pitch, "VDD")

    # S, labelled for the retention bench; flat pads leave room for the inverter's WL landing
    riser(drawing, strip.strap(S_COL, "n"), x(S_COL), lane["n"], "S")
    riser(drawing, strip.strap(S_COL, "p"), x(S_COL), lane["p"], "S")
    x_f = round(x(FORWARD_GATE) + FORWARD_SHIFT, 6)
    for band in ("n", "p"):
        side_contact(drawing, x(FORWARD_GATE), FORWARD_SHIFT, lane[band], "S", upright=False)
        box = cmos.m1(drawing, "S", [(x(S_COL), lane[band]), (x_f, lane[band])])[0]
        if band == "n":
            label(drawing, "Metal1", "S", ((box[0] + box[2]) / 2, lane[band]))

    # QB column, joined on Metal2
    qb_track = cmos.track_x(drawing, QB_TRACK)
    join(drawing, strip, QB_COL, qb_track, "QB")

    # keeper, pin and Q stage
    keeper = side_contact(drawing, x(KEEP_DATA), DATA_SHIFT, lane["high"], "QB", upright=False)
    stage = side_contact(drawing, x(Q_STAGE), STAGE_SHIFT, lane["p"], "QB")
    stage_x = (stage[0] + stage[2]) / 2
    cmos.m1(drawing, "QB", [((keeper[0] + keeper[2]) / 2, lane["high"]), (qb_track, lane["high"]),
                            (qb_track, lane["p"]), (stage_x, lane["p"])])
    prim.via(drawing, 1, qb_track, lane["high"], "QB", lower_long="y", upper_long="y")
    qb_pin = via_pad(drawing, qb_track, lane["high"], "QB")
    drawing.pin("Metal1", "QB", qb_pin)


def join(drawing, strip, index, x, net):
    """Metal2 on the track at x from the Via1 on a column's N strap to the one on its P strap."""
    rules = drawing.rules
    low = strap_via(drawing, strip.strap(index, "n"), "n", x, net)
    high = strap_via(drawing, strip.strap(index, "p"), "p", x, net)
    half = rules["Mn.a"] / 2
    return drawing.rect("Metal2", x - half, low[1], x + half, high[3], net)


# --- word-line inverter ---------------------------------------------------------------------
# The inverter makes WLB beside the Q stage. WL reaches its gate from a drop of
# its own along the lower pad track, under QB. WLB joins its straps on Metal2
# and returns to the write gate on a Metal3 segment along the track that the
# row keeps for it, down the WLB drop.

def draw_inverter(drawing, strip):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)

    # WL to the gate
    gate = side_contact(drawing, strip.x(INVERT_GATE), INVERT_SHIFT, lane["low"], "WL", upright=False)
    wl_track = cmos.track_x(drawing, INVERT_TRACK)
    drop(drawing, wl_track, "WL", lane["low"])
    cmos.m1(drawing, "WL", [(wl_track, lane["low"]), ((gate[0] + gate[2]) / 2, lane["low"])])

    # WLB up to its segment and back to the write gate's drop
    join_x = cmos.track_x(drawing, JOIN_TRACK)
    join(drawing, strip, WLB_COL, join_x, "WLB")
    line_y = t.track_y(t.word_line_tracks["WLB"])
    prim.via(drawing, 2, join_x, line_y, "WLB", lower_long="y", upper_long="x")
    end = rules["Vn.a"] / 2 + rules["Vn.c1"]
    half = rules["Mn.a"] / 2
    drawing.rect(t.word_line_layer, cmos.track_x(drawing, WLB_TRACK) - end, line_y - half,
                 join_x + end, line_y + half, "WLB")


# --- Q and the read gate ---------------------------------------------------------------------
# Q leaves its column on both lanes and joins them at the right end of the
# cell, past the read gate. The read gate's RWL and RWLB contacts sit on its
# left, inside that loop, and reach their drops across the Q column between
# the lanes.

def draw_output(drawing, strip, width):
    t, rules = drawing.template, drawing.rules
    lane = lanes(t, rules)
    contact = rules["Cnt.a"] / 2
    wire = rules["M1.a"] / 2
    pad = contact + rules["Cnt.d"]
    x = strip.x

    # read gate contacts, one Gat.b over the other
    rwl_y = lane["low"]
    rwlb_y = round(rwl_y + 2 * pad + rules["Gat.b"], 6)
    cmos.half_finger(drawing, x(READ_GATE), "n", rwl_y + pad)
    cmos.half_finger(drawing, x(READ_GATE), "p", rwlb_y - pad)
    rwl = side_contact(drawing, x(READ_GATE), READ_SHIFT, rwl_y, "RWL", upright=False)
    rwlb = side_contact(drawing, x(READ_GATE), READ_SHIFT, rwlb_y, "RWLB", upright=False)

    # RWL across the Q column, its landing clear of the inverter's WL contact
    landing = rules["V1.a"] / 2 + rules["V1.c1"]
    rwl_track = cmos.track_x(drawing, RWL_TRACK)
    rwl_via_y = round(rwl_y - wire + landing, 6)
    via_pad(drawing, rwl_track, rwl_via_y, "RWL")
    cmos.m1(drawing, "RWL", [(rwl_track, rwl_y), (rwl[2] - wire, rwl_y)])
    drop(drawing, rwl_track, "RWL", rwl_via_y)

    # RWLB on the track beside its contact, the landing M1.b below the Q lane
    rwlb_track = cmos.track_x(drawing, RWLB_TRACK)
    cover = rules["V1.a"] / 2 + rules["V1.c"]
    via_pad(drawing, rwlb_track, lane["high"], "RWLB", left=rwlb_track - cover)
    drawing.rect("Metal1", rwlb_track, rwlb[1], rwlb[2], rwlb[3], "RWLB")
    drop(drawing, rwlb_track, "RWLB", lane["high"])

    # Q loop, closed past the read-gate contacts; the pin sits below the RWLB drop
    x_join = round(rwl[2] + rules["M1.b"] + wire, 6)
    if x_join + wire > width - rules["M1.b"] / 2 + 1e-9:
        raise prim.LayoutError(f"{NAME}: the Q loop at {x_join} leaves the cell")
    riser(drawing, strip.strap(Q_COL, "n"), x(Q_COL), lane["n"], "Q")
    riser(drawing, strip.strap(Q_COL, "p"), x(Q_COL), lane["p"], "Q")
    cmos.m1(drawing, "Q", [(x(Q_COL), lane["n"]), (x_join, lane["n"]), (x_join, lane["p"]),
                           (x(Q_COL), lane["p"])])
    q_pin = via_pad(drawing, rwlb_track, lane["n"], "Q", width=2 * cover)
    drawing.pin("Metal1", "Q", q_pin)


# --- bit and word lines ----------------------------------------------------------------------

def draw_lines(drawing, strip, width):
    t, rules = drawing.template, drawing.rules
    inset = t.config_pin_inset
    half = rules["Mn.a"] / 2
    for net in ("WL", "RWLB", "RWL"):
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
