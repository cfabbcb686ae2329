# ----------------------------------------------------------------------------
# test_cmos.py  shared-diffusion strip builder tests
# ----------------------------------------------------------------------------

import gdstk
import pytest

from layout import cmos
from layout import primitives as prim
from layout.cmos import Break, Col, Gate, Strip


@pytest.fixture
def drawing(slice_template, kit_layers):
    return prim.Drawing("bf_probe", slice_template, kit_layers)


def islands(drawing, layer="Activ"):
    """Merged Activ islands of each band as (x0, x1, y0, y1), left to right."""
    number, datatype = drawing.layers[layer + ".drawing"]
    shapes = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    merged = gdstk.boolean(shapes, [], "or")
    boxes = []
    for polygon in merged:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 6), round(x1, 6), round(y0, 6), round(y1, 6)))
    return sorted(boxes, key=lambda box: (box[2], box[0]))


def count(drawing, layer):
    number, datatype = drawing.layers[layer + ".drawing"]
    return sum(1 for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype))


# --- a buffer on one island --------------------------------------------------------
# Worked out from the kit's rules: a contacted column ends Cnt.a / 2 + Cnt.c = 0.15
# from its centre and sits half the contacted pitch, 0.255, from a gate. Two
# gates and three contacted columns from x0 = 0.255 give one island per band
# from 0.105 to 0.255 + 4 * 0.255 + 0.15 = 1.425, 1.32 wide.

BUFFER = [Col("X", "X"), Gate("mid", "mid", 0.74, 1.12), Col("VSS", "VDD"),
          Gate("A", "A", 0.50, 0.75), Col("mid", "mid")]


def test_buffer_is_one_island_a_band(drawing):
    strip = Strip(BUFFER, x0=0.255)
    placed = strip.draw(drawing)
    assert placed["gates"] == [0.51, 1.02]
    assert placed["columns"] == [0.255, 0.765, 1.275]
    found = islands(drawing)
    assert len(found) == 2
    nmos, pmos = found
    assert nmos[:2] == (0.105, 1.425) and pmos[:2] == (0.105, 1.425)
    # stepped at the shared supply column: 0.74 on the left, 0.50 on the right
    assert (nmos[2], nmos[3]) == (0.40, 1.14)
    assert (pmos[2], pmos[3]) == (2.20, 3.32)


def test_buffer_bounds(slice_template):
    strip = Strip(BUFFER, x0=0.255)
    assert strip.bounds(slice_template, slice_template.rules) == (0.105, 1.425)


# --- two inverters split by a break ---------------------------------------------------
# The second island's first column sits 0.15 + Act.b + 0.15 = 0.51 past the
# last column of the first, so the islands are 0.21 apart.

def test_break_gives_two_islands_act_b_apart(drawing):
    items = [Col("VSS", "VDD"), Gate("A", "A", 0.50, 0.75), Col("Y", "Y"), Break(),
             Col("VSS", "VDD"), Gate("Y", "Y", 0.50, 0.75), Col("Z", "Z")]
    placed = Strip(items, x0=0.255).draw(drawing)
    assert placed["columns"] == [0.255, 0.765, 1.275, 1.785]
    found = islands(drawing)
    assert len(found) == 4
    assert [box[:2] for box in found[:2]] == [(0.105, 0.915), (1.125, 1.935)]
    assert round(found[1][0] - found[0][1], 6) == drawing.rules["Act.b"]


def test_break_space_widens_the_gap(drawing):
    items = [Col("VSS", "VDD"), Gate("A", "A", 0.50, 0.75), Col("Y", "Y"), Break(space=0.075),
             Col("VSS", "VDD"), Gate("Y", "Y", 0.50, 0.75), Col("Z", "Z")]
    Strip(items, x0=0.255).draw(drawing)
    found = islands(drawing)
    assert round(found[1][0] - found[0][1], 6) == 0.285


# --- uncontacted stack node --------------------------------------------------------------
# Two series gates with no contact between them sit Gat.a + Gat.b = 0.31 apart.

def test_stack_uses_uncontacted_pitch(drawing):
    items = [Col("VSS", "VDD"), Gate("A", "A", 0.60, 0.60), Col(), Gate("B", "B", 0.60, 0.60), Col("Y", "Y")]
    placed = Strip(items, x0=0.255).draw(drawing)
    assert placed["gates"] == [0.51, 0.82]
    assert placed["columns"] == [0.255, 0.665, 1.075]
    nmos, pmos = islands(drawing)
    assert nmos[:2] == (0.105, 1.225)
    assert count(drawing, "Cont") == 2 * 1 + 2 * 1


def test_uncontacted_end_keeps_act_c(drawing):
    items = [Col(), Gate("A", "A", 0.60, 0.60), Col("Y", "Y")]
    Strip(items, x0=0.255).draw(drawing)
    nmos, _ = islands(drawing)
    gate = 0.255 + 0.155
    assert nmos[0] == round(gate - 0.065 - drawing.rules["Act.c"], 6)


# --- contacts stay clear of the gate pads -------------------------------------------------

def test_contacts_stop_at_strap_limits(drawing):
    t = drawing.template
    strip = Strip([Col("VSS", "VDD"), Gate("A", "A", 0.84, 1.20), Col("Y", "Y")], x0=0.255)
    strip.draw(drawing)
    assert strip.strap(2, "n")[3] <= t.nmos_strap_top + 1e-9
    assert strip.strap(2, "p")[1] >= t.pmos_strap_bottom - 1e-9


# --- refused strips -----------------------------------------------------------------------

@pytest.mark.parametrize("items, message", [
    ([Gate("A", "A", 0.5, 0.75), Col("Y", "Y")], "starts and ends with a column"),
    ([Col("Y", "Y"), Col("VSS", "VDD")], "two columns meet"),
    ([Col("Y", "Y"), Break(), Gate("A", "A", 0.5, 0.75), Col("Y", "Y")], "break next to gate"),
])
def test_bad_order_refused(items, message):
    with pytest.raises(prim.LayoutError, match=message):
        Strip(items, x0=0.255)


def test_device_past_band_refused(drawing):
    with pytest.raises(prim.LayoutError, match="leaves its band"):
        Strip([Col("VSS", "VDD"), Gate("A", "A", 0.86, 0.75), Col("Y", "Y")], x0=0.255).draw(drawing)


def test_width_off_gate_grid_refused(drawing):
    with pytest.raises(prim.LayoutError, match="off the 10 nm gate grid"):
        Strip([Col("VSS", "VDD"), Gate("A", "A", 0.505, 0.75), Col("Y", "Y")], x0=0.255).draw(drawing)


def test_strap_that_misses_its_contacts_refused(drawing):
    with pytest.raises(prim.LayoutError, match="does not cover its contacts"):
        Strip([Col("VSS", "VDD"), Gate("A", "A", 0.5, 0.75), Col("Y", "Y", strap=(0.21, 0.06))],
              x0=0.255).draw(drawing)


# --- gate pads --------------------------------------------------------------------------

def test_pad_beside_finger_joins_by_poly(drawing):
    strip = Strip([Col("VSS", "VDD"), Gate("A", "A", 0.5, 0.75), Col("Y", "Y")], x0=0.255)
    strip.draw(drawing)
    box = cmos.gate_pad(drawing, strip.x(1), 0.30, 3, "A")
    assert box == (0.14, 1.325, 0.46, 1.615)
    poly = islands(drawing, "GatPoly")
    assert len(poly) == 1


def test_split_gate_halves_keep_gat_b(drawing):
    rules = drawing.rules
    strip = Strip([Col("VSS", "VDD"), Gate("OE", "OEB", 0.5, 0.75), Col("Z", "Z")], x0=0.255)
    strip.draw(drawing)
    cmos.gate_pad(drawing, strip.x(1), 0.30, 3, "OE", band="n")
    cmos.gate_pad(drawing, strip.x(1), 0.96, 4, "OEB", band="p")
    number, datatype = drawing.layers["GatPoly.drawing"]
    shapes = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    halves = gdstk.boolean(shapes, [], "or")
    assert len(halves) == 2

    # grown by just under half of Gat.b with round corners, the halves must stay apart
    grown = [gdstk.offset(half, rules["Gat.b"] / 2 - 0.001, join="round") for half in halves]
    assert gdstk.boolean(grown[0], grown[1], "and") == []
    grown = [gdstk.offset(half, rules["Gat.b"] / 2 + 0.03, join="round") for half in halves]
    assert gdstk.boolean(grown[0], grown[1], "and") != []


# --- Activ steps ----------------------------------------------------------------------
# At a contacted column 0.255 from both gates the wider device would keep only
# 0.19 of drain beside the step, so its Activ runs on to Gat.a / 2 + Act.c = 0.295
# from its gate, 0.04 past the column and 0.15 short of the narrower finger.

def test_step_keeps_act_c_for_the_wider_device(drawing):
    Strip([Col("Y", "Y"), Gate("A", "A", 0.74, 1.12), Col("VSS", "VDD"), Gate("B", "B", 0.40, 0.60),
           Col("Z", "Z")], x0=0.255).draw(drawing)
    number, datatype = drawing.layers["Activ.drawing"]
    wide = [polygon.bounding_box() for polygon in drawing.cell.polygons
            if (polygon.layer, polygon.datatype) == (number, datatype)
            and round(polygon.bounding_box()[1][1], 6) == 1.14]
    assert [round(box[1][0], 6) for box in wide] == [0.805]


@pytest.mark.parametrize("widths", [(0.74, 0.40), (0.40, 0.74)], ids=["wide-first", "narrow-first"])
def test_step_at_uncontacted_node_refused(drawing, widths):
    items = [Col("VSS", "VDD"), Gate("A", "A", widths[0], 0.60), Col(), Gate("B", "B", widths[1], 0.60),
             Col("Y", "Y")]
    with pytest.raises(prim.LayoutError, match="within Gat.d of the narrower gate"):
        Strip(items, x0=0.255).draw(drawing)


def test_break_beside_uncontacted_column_refused(drawing):
    items = [Col("VSS", "VDD"), Gate("A", "A", 0.5, 0.75), Col("Y", None), Break(),
             Col("VSS", "VDD"), Gate("B", "B", 0.5, 0.75), Col("Z", "Z")]
    with pytest.raises(prim.LayoutError, match="a break needs a column contacted in both bands"):
        Strip(items, x0=0.255).draw(drawing)


def test_end_columns_sit_a_contact_end_inside_the_side_margin(slice_template):
    drawing = prim.Drawing("probe", slice_template)
    rules = drawing.rules
    inset = slice_template.activ_side_margin + rules["Cnt.a"] / 2 + rules["Cnt.c"]
    assert cmos.end_column(drawing) == pytest.approx(inset)
    assert cmos.end_column(drawing, 1.44) == pytest.approx(1.44 - inset)
