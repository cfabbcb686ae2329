# ----------------------------------------------------------------------------
# test_primitives.py  device and wiring primitive tests
# ----------------------------------------------------------------------------

import pytest

from layout import primitives as prim

# rule values the literals below were worked out from
RULES_USED = {
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Gat.a": 0.13,
    "Gat.c": 0.18,
    "Act.c": 0.23,
    "M1.c1": 0.05,
    "V1.a":  0.19,
    "V1.c":  0.01,
    "V1.c1": 0.05,
    "Mn.c":  0.005,
    "Vn.c1": 0.05,
}


def boxes(drawing, layer_map, layer):
    number, datatype = layer_map[layer]
    found = []
    for polygon in drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return rounded(found)


def rounded(box_list):
    return sorted(tuple(round(value, 6) for value in box) for box in box_list)


@pytest.fixture
def drawing(slice_template, kit_layers):
    return prim.Drawing("bf_test", slice_template, kit_layers)


def test_kit_holds_rule_values(kit_rules):
    assert {name: kit_rules[name] for name in RULES_USED} == RULES_USED


# --- contacts, vias and wires --------------------------------------------------

def test_gate_contact_has_poly_pad(drawing, kit_layers):
    # pad is Cnt.a / 2 + Cnt.d = 0.15 each side of the centre
    prim.contact(drawing, 1.0, 2.0, on="GatPoly", metal=False)
    assert boxes(drawing, kit_layers, "GatPoly.drawing") == [(0.85, 1.85, 1.15, 2.15)]
    assert boxes(drawing, kit_layers, "Cont.drawing") == [(0.92, 1.92, 1.08, 2.08)]
    assert drawing.metal == []


def test_via1_covers(drawing, kit_layers):
    # Metal1 runs long in y (V1.c 0.01 at the sides, V1.c1 0.05 at the ends)
    # and Metal2 long in x (Mn.c 0.005 at the sides, Vn.c1 0.05 at the ends)
    lower, upper = prim.via(drawing, 1, 1.0, 2.0, net="a")
    assert boxes(drawing, kit_layers, "Via1.drawing") == [(0.905, 1.905, 1.095, 2.095)]
    assert rounded([lower]) == [(0.895, 1.855, 1.105, 2.145)]
    assert rounded([upper]) == [(0.855, 1.9, 1.145, 2.1)]


def test_wire_refuses_diagonal(drawing):
    with pytest.raises(prim.LayoutError, match="not Manhattan"):
        prim.wire(drawing, "Metal2", [(0, 0), (1, 1)], 0.2)


def test_empty_rectangle_refused(drawing):
    with pytest.raises(prim.LayoutError, match="empty Metal1 rectangle"):
        drawing.rect("Metal1", 1.0, 1.0, 1.0, 2.0, "a")


# --- wells, implants and upper vias ----------------------------------------------

def test_region_at_least_width_drawn(drawing, kit_rules):
    least = kit_rules["pSD.a"]
    prim.region(drawing, "pSD", 0, 0, least, 1.0)


def test_region_just_narrower_refused(drawing, kit_rules):
    least = kit_rules["NW.a"]
    with pytest.raises(prim.LayoutError, match="narrower"):
        prim.region(drawing, "NWell", 0, 0, 1.0, least - 0.005)


def test_region_of_metal_refused(drawing):
    with pytest.raises(prim.LayoutError, match="not a well or implant"):
        prim.region(drawing, "Metal1", 0, 0, 1.0, 1.0)


@pytest.mark.parametrize("level", [2, 3, 4])
def test_upper_vias_drawn(drawing, kit_layers, level):
    prim.via(drawing, level, 1.0, 1.0, "A")
    assert len(boxes(drawing, kit_layers, f"Via{level}.drawing")) == 1
    assert len(boxes(drawing, kit_layers, f"Metal{level + 1}.drawing")) == 1


@pytest.mark.parametrize("level", [0, 5])
def test_via_level_without_primitive_refused(drawing, level):
    with pytest.raises(prim.LayoutError, match="no Via"):
        prim.via(drawing, level, 1.0, 1.0, "A")
