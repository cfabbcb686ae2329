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


# --- mos -----------------------------------------------------------------------
# sg13_lv_nmos, W = 0.74, gates at x = 0.67 and 1.41, columns at 0.30, 1.04, 1.78,
# bottom 0.40.
#
# Activ     column reach Cnt.a / 2 + Cnt.c = 0.15
#           x 0.30 - 0.15 = 0.15 to 1.78 + 0.15 = 1.93, y 0.40 to 1.14
# GatPoly   x gate -/+ Gat.a / 2 = 0.065, y 0.40 - Gat.c = 0.22 to 1.14 + Gat.c = 1.32
# Cont      pitch Cnt.a + Cnt.b = 0.34, span 0.74 - 2 * Cnt.c = 0.60
#           count floor((0.60 - 0.16) / 0.34) + 1 = 2, used 0.16 + 0.34 = 0.50
#           first centre 0.77 - 0.25 + 0.08 = 0.60, second 0.94
#           boxes y 0.52 to 0.68 and 0.86 to 1.02, x column -/+ 0.08
# Metal1    y 0.60 - 0.08 - M1.c1 = 0.47 to 0.94 + 0.08 + M1.c1 = 1.07

GATES = [0.67, 1.41]
COLUMNS = [0.30, 1.04, 1.78]
NETS = ["VSS", "out", "VSS"]

ACTIV = [(0.15, 0.40, 1.93, 1.14)]

GATPOLY = [
    (0.605, 0.22, 0.735, 1.32),
    (1.345, 0.22, 1.475, 1.32),
]

CONT = [
    (0.22, 0.52, 0.38, 0.68),
    (0.22, 0.86, 0.38, 1.02),
    (0.96, 0.52, 1.12, 0.68),
    (0.96, 0.86, 1.12, 1.02),
    (1.70, 0.52, 1.86, 0.68),
    (1.70, 0.86, 1.86, 1.02),
]

STRIPS = [
    (0.22, 0.47, 0.38, 1.07),
    (0.96, 0.47, 1.12, 1.07),
    (1.70, 0.47, 1.86, 1.07),
]


@pytest.fixture
def nmos(drawing):
    result = prim.mos(drawing, "sg13_lv_nmos", GATES, COLUMNS, 0.40, 0.74, NETS)
    return drawing, result


def test_mos_activ(nmos, kit_layers):
    drawing, result = nmos
    assert boxes(drawing, kit_layers, "Activ.drawing") == rounded(ACTIV)
    assert rounded([result["activ"]]) == rounded(ACTIV)


def test_mos_gates(nmos, kit_layers):
    drawing, _ = nmos
    assert boxes(drawing, kit_layers, "GatPoly.drawing") == rounded(GATPOLY)


def test_mos_contacts(nmos, kit_layers):
    drawing, _ = nmos
    found = boxes(drawing, kit_layers, "Cont.drawing")
    assert len(found) == 6
    assert found == rounded(CONT)


def test_mos_strips(nmos, kit_layers):
    drawing, result = nmos
    assert boxes(drawing, kit_layers, "Metal1.drawing") == rounded(STRIPS)
    assert rounded(result["strips"]) == rounded(STRIPS)
    assert [net for _, net, _ in drawing.metal] == NETS


def test_mos_draws_nothing_else(nmos, kit_layers):
    drawing, _ = nmos
    drawn = {(polygon.layer, polygon.datatype) for polygon in drawing.cell.polygons}
    expected = {kit_layers[name] for name in ("Activ.drawing", "GatPoly.drawing",
                                              "Cont.drawing", "Metal1.drawing")}
    assert drawn == expected


def test_mos_uncontacted_end(drawing, kit_layers):
    # an end without a net stops Act.c past its gate, 1.41 + 0.065 + 0.23 = 1.705
    result = prim.mos(drawing, "sg13_lv_nmos", GATES, COLUMNS, 0.40, 0.74, ["VSS", "out", None])
    assert rounded([result["activ"]]) == [(0.15, 0.4, 1.705, 1.14)]
    assert result["strips"][2] is None
    assert len(boxes(drawing, kit_layers, "Cont.drawing")) == 4


def test_mos_width_off_grid_refused(drawing):
    with pytest.raises(prim.LayoutError, match="width 0.745 is off the 10 nm gate grid"):
        prim.mos(drawing, "sg13_lv_nmos", GATES, COLUMNS, 0.40, 0.745, NETS)


def test_mos_width_below_act_a_refused(drawing):
    with pytest.raises(prim.LayoutError, match="below Act.a"):
        prim.mos(drawing, "sg13_lv_nmos", GATES, COLUMNS, 0.40, 0.14, NETS)


def test_mos_column_count_refused(drawing):
    with pytest.raises(prim.LayoutError, match="one column more than gates"):
        prim.mos(drawing, "sg13_lv_nmos", GATES, COLUMNS[:2], 0.40, 0.74, NETS[:2])


def test_mos_unknown_device_refused(drawing):
    with pytest.raises(prim.LayoutError, match="unknown device"):
        prim.mos(drawing, "sg13_hv_nmos", GATES, COLUMNS, 0.40, 0.74, NETS)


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


def test_window_at_pSD_b_drawn(drawing, kit_rules, kit_layers):
    space = kit_rules["pSD.b"]
    prim.window_region(drawing, "pSD", (0, 0, 2.0, 2.0), (0.8, 0.5, 0.8 + space, 1.5))
    assert len(boxes(drawing, kit_layers, "pSD.drawing")) == 4


def test_window_just_narrower_refused(drawing, kit_rules):
    space = kit_rules["pSD.b"]
    with pytest.raises(prim.LayoutError, match="narrower"):
        prim.window_region(drawing, "pSD", (0, 0, 2.0, 2.0), (0.8, 0.8, 0.8 + space - 0.005, 1.6))


def test_window_area_just_below_pSD_l_refused(drawing, kit_rules):
    # 0.5 by 0.495 encloses 0.2475 um2, just under the 0.25 of pSD.l
    assert kit_rules["pSD.l"] == 0.25
    with pytest.raises(prim.LayoutError, match="pSD.l"):
        prim.window_region(drawing, "pSD", (0, 0, 2.0, 2.0), (0.5, 0.5, 1.0, 0.995))


def test_window_area_at_pSD_l_drawn(drawing):
    prim.window_region(drawing, "pSD", (0, 0, 2.0, 2.0), (0.5, 0.5, 1.0, 1.0))


def test_window_outside_refused(drawing):
    with pytest.raises(prim.LayoutError, match="not inside"):
        prim.window_region(drawing, "pSD", (0, 0, 2.0, 2.0), (1.5, 0.5, 2.5, 1.5))


def test_window_leaving_narrow_border_refused(drawing, kit_rules):
    # a border below the window narrower than pSD.a
    border = kit_rules["pSD.a"] - 0.005
    with pytest.raises(prim.LayoutError, match="narrower"):
        prim.window_region(drawing, "pSD", (0, 0, 2.0, 2.0), (0.5, border, 1.5, 1.5))


@pytest.mark.parametrize("level", [2, 3, 4])
def test_upper_vias_drawn(drawing, kit_layers, level):
    prim.via(drawing, level, 1.0, 1.0, "A")
    assert len(boxes(drawing, kit_layers, f"Via{level}.drawing")) == 1
    assert len(boxes(drawing, kit_layers, f"Metal{level + 1}.drawing")) == 1


@pytest.mark.parametrize("level", [0, 5])
def test_via_level_without_primitive_refused(drawing, level):
    with pytest.raises(prim.LayoutError, match="no Via"):
        prim.via(drawing, level, 1.0, 1.0, "A")
