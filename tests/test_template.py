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
    assert slice_template.nmos_top == pytest.approx(1.25)
    assert slice_template.pmos_bottom == pytest.approx(2.11)
    assert slice_template.nmos_strap_top == pytest.approx(1.145)
    assert slice_template.pmos_strap_bottom == pytest.approx(2.215)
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
    ("contacted_pitch",     0.505, 0.51,  "contacted_pitch 0.505 is below 0.51 (Gat.a + 2 Cnt.f + Cnt.a)"),
    ("uncontacted_pitch",   0.305, 0.31,  "uncontacted_pitch 0.305 is below 0.31 (Gat.a + Gat.b)"),
    ("psd_top_inset",       0.15,  0.155, "psd_top_inset 0.15 is below 0.155 (pSD.b / 2)"),
    ("pad_width",           0.31,  0.315, "pad_width 0.0899 is below 0.09 (M1.d at a Via1 landing's height)"),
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
# The committed 0.105 margins sit on Act.b / 2 of the kit.

def test_act_b_just_past_both_margins_fails(values, rule_copy, pitches):
    rule_copy["Act.b"] = 0.22
    problems = template.check(values, rule_copy, pitches)
    assert "activ_side_margin 0.105 is below 0.11 (Act.b / 2)" in problems
    assert "activ_edge_margin 0.105 is below 0.11 (Act.b / 2)" in problems


def test_act_b_at_both_margins_passes(values, rule_copy, pitches):
    assert rule_copy["Act.b"] == 0.21
    assert template.check(values, rule_copy, pitches) == []


@pytest.mark.parametrize("key", ["activ_side_margin", "activ_edge_margin"])
def test_margin_just_below_act_b_fails(values, rule_copy, pitches, key):
    values[key] = 0.1
    assert f"{key} 0.1 is below 0.105 (Act.b / 2)" in template.check(values, rule_copy, pitches)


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
    values["psd_side_overhang"] = 0.2    # pSD.c also sets the side overhang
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
# nmos_top    = 0.42 * (3 + 0.5) - (0.16 / 2 + 0.14) = 1.25
# pmos_bottom = 0.42 * (4 + 0.5) + (0.16 / 2 + 0.14) = 2.11
# nmos_strap_top    = 1.47 - (0.19 / 2 + 0.05) - 0.18 = 1.145

@pytest.mark.parametrize("tracks", [[3, 4], [4, 3], [4, 3, 4]])
def test_band_limits_take_lowest_and_highest_track(values, rule_copy, tracks):
    values["gate_tracks"] = tracks
    limits = template.band_limits(values, rule_copy)
    assert limits["nmos_top"] == pytest.approx(1.25)
    assert limits["pmos_bottom"] == pytest.approx(2.11)
    assert limits["nmos_strap_top"] == pytest.approx(1.145)
    assert limits["pmos_strap_bottom"] == pytest.approx(2.215)


# The kit has NW.d = NW.c = 0.31, so the NWell edge may lie from 1.56 to 1.80.
NWELL_EDGES = [
    (1.555, "NMOS band"),
    (1.56,  None),
    (1.80,  None),
    (1.805, "PMOS band"),
]


@pytest.mark.parametrize("tracks", [[3, 4], [4, 3]], ids=["rising", "falling"])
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

@pytest.mark.parametrize("key, tracks", [("routing_tracks", [3, 4]), ("routing_tracks", [4, 5])])
def test_routing_tracks_not_mirrored_fail(values, rule_copy, pitches, key, tracks):
    values[key] = tracks
    problems = template.check(values, rule_copy, pitches)
    assert problems == [f"the routing tracks {tracks} are not the same set in an MX row"]


def test_word_line_pair_not_mirrored_fails(values, rule_copy, pitches):
    values["word_line_tracks"] = {"WL": 1, "RWL": 6}
    problems = template.check(values, rule_copy, pitches)
    assert problems == ["the word-line tracks [1, 6] are not the same set in an MX row"]


def test_mirrored_sets_pass(values, rule_copy, pitches):
    values["routing_tracks"] = [3, 5]
    values["word_line_tracks"] = {"WL": 2, "RWL": 6}
    assert template.check(values, rule_copy, pitches) == []


# Tracks 0 and 8 lie within M3.b of a rail via's Metal3 landing.
@pytest.mark.parametrize("track", [0, 8])
def test_word_line_at_rail_fails(values, rule_copy, pitches, track):
    values["word_line_tracks"] = {"WL": track, "RWL": 8 - track}
    values["routing_tracks"] = [3, 4, 5]
    problems = template.check(values, rule_copy, pitches)
    assert f"Metal3 track {track} lies at a rail, where a rail via lands" in problems


def test_word_line_shared_with_routing_fails(values, rule_copy, pitches):
    values["routing_tracks"] = [1, 4, 7]
    assert "a word-line track is also a routing track" in template.check(values, rule_copy, pitches)


# --- pSD at the VDD edge and the ties of the next row ---------------------------

def test_pmos_top_past_inset_psd_fails(values, rule_copy, pitches):
    values["pmos_top"] = 3.33
    problems = template.check(values, rule_copy, pitches)
    assert problems == ["pmos_top 0.295 is below 0.3 (pSD.i and pSD.c below the inset pSD edge)"]


@pytest.mark.parametrize("order", [(0.30, 0.18), (0.18, 0.30)], ids=["pSD.i-greater", "pSD.c-greater"])
def test_inset_psd_follows_larger_rule(values, rule_copy, pitches, order):
    rule_copy["pSD.i"], rule_copy["pSD.c"] = order
    values["psd_side_overhang"] = 0.2    # pSD.c also sets the side overhang
    values["pmos_top"] = 3.325
    assert template.check(values, rule_copy, pitches) == []
    values["pmos_top"] = 3.33
    assert len(template.check(values, rule_copy, pitches)) == 1


def test_nmos_bottom_near_next_row_tie_fails(values, rule_copy, pitches):
    rule_copy["pSD.j"] = 0.56
    problems = template.check(values, rule_copy, pitches)
    assert "nmos_bottom 0.555 is below 0.56 (pSD.j and pSD.d to a tie island across the VSS edge)" in problems


# --- side overhangs, tie islands and pads ---------------------------------------

def test_nwell_side_overhang_just_short_of_nw_c_fails(values, rule_copy, pitches):
    values["nwell_side_overhang"] = 0.2
    problems = template.check(values, rule_copy, pitches)
    assert problems == ["nwell_side_overhang 0.305 is below 0.31 (NW.c, with activ_side_margin)"]


def test_nwell_side_overhang_at_nw_c_passes(values, rule_copy, pitches):
    values["nwell_side_overhang"] = 0.205
    assert template.check(values, rule_copy, pitches) == []


# pSD.j is raised so that inset 0.155 + margin 0.105 + Act.c 0.23 = 0.49 meets it exactly
@pytest.mark.parametrize("limit, problems", [(0.49, 0), (0.495, 1)])
def test_tie_island_to_next_cell_gate_follows_pSD_j(values, rule_copy, pitches, limit, problems):
    rule_copy["pSD.j"] = limit
    found = [problem for problem in template.check(values, rule_copy, pitches)
             if "first NMOS gate of the next cell" in problem]
    assert len(found) == problems


# With M1.d lowered, only the landing width bounds the pad.
def test_pad_narrower_than_a_landing_fails(values, rule_copy, pitches):
    rule_copy["M1.d"] = 0.05
    values["pad_width"] = 0.21
    assert template.check(values, rule_copy, pitches) == []
    values["pad_width"] = 0.205
    assert template.check(values, rule_copy, pitches) == ["pad_width 0.205 is below 0.21 (a Via1 landing)"]
