# ----------------------------------------------------------------------------
# test_template.py  slice template check tests
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from tech import template
from tech.rules import RuleError

CASES = Path(__file__).with_name("cases")
TECH_LEF = (CASES / "tech.lef").read_text()

# three unequal rule values, so a wrong pick moves the limit by at least 20 nm
SPREAD = (0.19, 0.17, 0.15)


def mentions(problems, text):
    return any(text in problem for problem in problems)


# --- committed template --------------------------------------------------------

def test_committed_template_passes(values, rule_copy, pitches):
    assert template.check(values, rule_copy, pitches) == []


def test_committed_template_loads(slice_template, kit_rules):
    assert slice_template.nmos_top == pytest.approx(1.67)
    assert slice_template.pmos_bottom == pytest.approx(2.95)
    assert slice_template.rules == kit_rules
    assert slice_template.track_y(4) == pytest.approx(1.89)


def test_broken_template_fails_to_load(tmp_path, kit_rules, kit_pitches):
    text = template.TABLE.read_text()
    broken = text.replace("psd_tie_inset       = 0.155", "psd_tie_inset       = 0.150")
    assert broken != text
    path = tmp_path / "template.toml"
    path.write_text(broken)
    with pytest.raises(template.TemplateError, match=r"psd_tie_inset 0\.15 is below 0\.155"):
        template.load(path, rules=kit_rules, pitches=kit_pitches)


# --- technology LEF pitches ----------------------------------------------------

def test_lef_pitches_from_case(fake_pdk, tmp_path):
    fake_pdk("ihp-sg13g2", {template.TECH_LEF: TECH_LEF})
    assert template.lef_pitches(str(tmp_path)) == {"Metal1": 0.42, "Metal2": 0.48}


def test_kit_lef_pitches(kit_pitches):
    assert kit_pitches["Metal1"] == 0.42
    assert kit_pitches["Metal2"] == 0.48


def test_lef_pitches_without_kit_fail(fake_pdk, tmp_path):
    fake_pdk("nokit", {template.TECH_LEF: TECH_LEF})
    with pytest.raises(RuleError, match=r"PDK_ROOT .* holds no ihp-sg13g2 kit"):
        template.lef_pitches(str(tmp_path))


# --- single values against their rule ----------------------------------------
# key, value one grid step past the rule, value at the rule, expected problem

LIMITS = [
    ("rail_width",          0.155, 0.16,  "rail_width 0.155 is below 0.16 (M1.a)"),
    ("psd_tie_inset",       0.15,  0.155, "psd_tie_inset 0.15 is below 0.155 (pSD.b / 2)"),
    ("tap_spacing",         40.01, 40.0,  "tap_spacing / 2 20.005 exceeds 20 (LU.a, LU.b)"),
    ("site_width",          0.485, 0.48,  "site_width 0.485 is not the Metal2 pitch 0.48"),
    ("nwell_side_overhang", 0.242, 0.245, "nwell_side_overhang 0.242 is off the 0.005 um grid"),
    ("nmos_bottom",         0.401, 0.405, "nmos_bottom 0.401 is off the 0.005 um grid"),
    ("config_pin_inset",    0.1,   0.105, "config_pin_inset 0.1 is below 0.105 (Mn.b / 2)"),
]


@pytest.mark.parametrize("key, past, at, problem", LIMITS, ids=[row[0] for row in LIMITS])
def test_value_past_rule_fails(values, rule_copy, pitches, key, past, at, problem):
    values[key] = past
    assert problem in template.check(values, rule_copy, pitches)


@pytest.mark.parametrize("key, past, at, problem", LIMITS, ids=[row[0] for row in LIMITS])
def test_value_at_rule_passes(values, rule_copy, pitches, key, past, at, problem):
    values[key] = at
    assert template.check(values, rule_copy, pitches) == []


def test_site_follows_lef_pitch(values, rule_copy, pitches):
    pitches["Metal2"] = 0.49
    assert "site_width 0.48 is not the Metal2 pitch 0.49" in template.check(values, rule_copy, pitches)


# --- activ margins -------------------------------------------------------------
# Act.b is raised to 0.24 so that the committed 0.12 margins sit on Act.b / 2.

def test_act_b_just_past_both_margins_fails(values, rule_copy, pitches):
    rule_copy["Act.b"] = 0.25
    problems = template.check(values, rule_copy, pitches)
    assert "activ_side_margin 0.12 is below 0.125 (Act.b / 2)" in problems
    assert "activ_edge_margin 0.12 is below 0.125 (Act.b / 2)" in problems


def test_act_b_at_both_margins_passes(values, rule_copy, pitches):
    rule_copy["Act.b"] = 0.24
    assert template.check(values, rule_copy, pitches) == []


@pytest.mark.parametrize("key", ["activ_side_margin", "activ_edge_margin"])
def test_margin_just_below_act_b_fails(values, rule_copy, pitches, key):
    rule_copy["Act.b"] = 0.24
    values[key] = 0.115
    assert template.check(values, rule_copy, pitches) == [f"{key} 0.115 is below 0.12 (Act.b / 2)"]


# --- greatest and least of several rules -------------------------------------

def spread(rule_copy, names, order):
    for name, value in zip(names, order):
        rule_copy[name] = value
    return max(order)


def move_nwell(values, edge):
    values["nwell_bottom"] = edge
    values["psd_bottom"] = edge


NMOS_RULES = ("NW.d", "pSD.j", "pSD.d")
PMOS_RULES = ("NW.c", "pSD.i", "pSD.c")
ORDERS = list(itertools.permutations(SPREAD))


@pytest.mark.parametrize("order", ORDERS, ids=lambda order: "-".join(map(str, order)))
def test_nmos_clearance_follows_largest_rule(values, rule_copy, pitches, order):
    clear = spread(rule_copy, NMOS_RULES, order)
    nmos_top = template.band_limits(values, rule_copy)["nmos_top"]

    move_nwell(values, round(nmos_top + clear, 6))
    assert template.check(values, rule_copy, pitches) == []

    move_nwell(values, round(nmos_top + clear - 0.005, 6))
    problems = template.check(values, rule_copy, pitches)
    assert len(problems) == 1
    assert f"is below {clear:g} (NW.d, pSD.j and pSD.d to the NMOS band)" in problems[0]


@pytest.mark.parametrize("order", ORDERS, ids=lambda order: "-".join(map(str, order)))
def test_pmos_clearance_follows_largest_rule(values, rule_copy, pitches, order):
    clear = spread(rule_copy, PMOS_RULES, order)
    pmos_bottom = template.band_limits(values, rule_copy)["pmos_bottom"]

    move_nwell(values, round(pmos_bottom - clear, 6))
    assert template.check(values, rule_copy, pitches) == []

    move_nwell(values, round(pmos_bottom - clear + 0.005, 6))
    problems = template.check(values, rule_copy, pitches)
    assert len(problems) == 1
    assert f"is below {clear:g} (NW.c, pSD.i and pSD.c to the PMOS band)" in problems[0]


@pytest.mark.parametrize("order", [(20.0, 18.0), (18.0, 20.0)], ids=["LU.b-less", "LU.a-less"])
def test_tap_reach_follows_smaller_rule(values, rule_copy, pitches, order):
    rule_copy["LU.a"], rule_copy["LU.b"] = order

    values["tap_spacing"] = 36.0
    assert template.check(values, rule_copy, pitches) == []

    values["tap_spacing"] = 36.01
    assert template.check(values, rule_copy, pitches) == ["tap_spacing / 2 18.005 exceeds 18 (LU.a, LU.b)"]


# --- gate tracks ---------------------------------------------------------------
# nmos_top   = 0.42 * (4 + 0.5) - (0.16 / 2 + 0.14) = 1.67
# pmos_bottom = 0.42 * (6 + 0.5) + (0.16 / 2 + 0.14) = 2.95

@pytest.mark.parametrize("tracks", [[4, 6], [6, 4], [5, 6, 4]])
def test_band_limits_take_lowest_and_highest_track(values, rule_copy, tracks):
    values["gate_tracks"] = tracks
    limits = template.band_limits(values, rule_copy)
    assert limits["nmos_top"] == pytest.approx(1.67)
    assert limits["pmos_bottom"] == pytest.approx(2.95)


# The kit has NW.d = NW.c = 0.31, so the NWell edge may lie from 1.98 to 2.64.
NWELL_EDGES = [
    (1.975, "NMOS band"),
    (1.98,  None),
    (2.64,  None),
    (2.645, "PMOS band"),
]


@pytest.mark.parametrize("tracks", [[4, 6], [6, 4]], ids=["rising", "falling"])
@pytest.mark.parametrize("edge, problem", NWELL_EDGES)
def test_nwell_edge_between_outer_gate_tracks(values, rule_copy, pitches, tracks, edge, problem):
    assert rule_copy["NW.d"] == 0.31 and rule_copy["NW.c"] == 0.31
    values["gate_tracks"] = tracks
    move_nwell(values, edge)
    problems = template.check(values, rule_copy, pitches)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].endswith(f"to the {problem})")


# --- bit lines on the Metal2 pitch ---------------------------------------------

def test_bit_line_off_pitch_fails(values, rule_copy, pitches):
    values["bit_line_offsets"]["RBL"] = 1.44
    assert "bit line RBL at 1.44 is off the Metal2 pitch" in template.check(values, rule_copy, pitches)


def test_bit_line_on_pitch_passes(values, rule_copy, pitches):
    values["bit_line_offsets"]["RBL"] = 2.16
    assert template.check(values, rule_copy, pitches) == []


# --- track sets under an MX flip --------------------------------------------------

@pytest.mark.parametrize("key, tracks", [("routing_tracks", [3, 5, 7, 8]), ("routing_tracks", [2, 4, 6, 8])])
def test_routing_tracks_not_mirrored_fail(values, rule_copy, pitches, key, tracks):
    values[key] = tracks
    problems = template.check(values, rule_copy, pitches)
    assert any("not the same set in an MX row" in problem for problem in problems)


def test_word_line_pair_not_mirrored_fails(values, rule_copy, pitches):
    values["word_line_tracks"] = {"WL": 9, "RWL": 1}
    problems = template.check(values, rule_copy, pitches)
    assert "the word-line tracks [1, 9] are not the same set in an MX row" in problems


def test_mirrored_sets_pass(values, rule_copy, pitches):
    values["routing_tracks"] = [1, 3, 8, 10]
    assert template.check(values, rule_copy, pitches) == []
