# ----------------------------------------------------------------------------
# test_libparse.py  Liberty reader and table lookup tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import libparse
from char.libparse import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
SMALL = (CASES / "char_small.lib").read_text()
KIT_LIB = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
COMMITTED = sorted((ROOT / "lib").glob("*.lib"))

# cell_rise of the case, on its template index
SLEW = [0.1, 0.2, 0.4]
LOAD = [0.01, 0.02, 0.06]
RISE = [[1.0, 2.0, 4.0],
        [3.0, 5.0, 11.0],
        [4.0, 9.0, 13.0]]


def small_table(kind="cell_rise", text=SMALL):
    return libparse.timing_table(libparse.parse(text), "bf_case", "Y", "A", kind)


# --- whole files -------------------------------------------------------------

def test_committed_files_present():
    assert [path.name for path in COMMITTED] == ["bf_slices_ss_1p08V_125C.lib",
                                                 "bf_slices_tt_1p20V_25C.lib"]


@pytest.mark.parametrize("path", COMMITTED, ids=[path.name for path in COMMITTED])
def test_committed_file_parses(path):
    library = libparse.read(path)
    assert library.args == [path.stem]
    cells = [cell.args[0] for cell in library.find("cell")]
    assert "bf_inv_1" in cells and "bf_dlyasym" in cells

    # every table of every arc must load
    tables = libparse.templates(library)
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                if timing.attributes.get("timing_type", "").startswith(("setup", "hold", "min_pulse")):
                    kinds = ("rise_constraint",)
                for kind in kinds:
                    libparse.Table(timing.one(kind), tables)


def test_kit_file_parses():
    library = libparse.read(KIT_LIB)
    assert library.args == ["sg13g2_stdcell_typ_1p20V_25C"]
    table = libparse.timing_table(library, "sg13g2_inv_1", "Y", "A", "cell_rise")
    assert table.index_1[0] == 0.0186
    assert table.index_2[-1] == 0.3


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        libparse.read(tmp_path / "none.lib")


# --- garbled files -----------------------------------------------------------

GARBLED = {
    "missing close brace":  ("capacitance : 0.002;\n    }", "capacitance : 0.002;\n"),
    "extra close brace":    ("capacitance : 0.002;\n    }", "capacitance : 0.002;\n    }\n    }"),
    "stray characters":     ("area : 2.4;", "area : 2.4 @ 1;"),
    "dangling name":        ('pin (A) {', 'pin (A) { direction'),
    "second library":       ("library (char_small) {", "library (spare) { }\nlibrary (char_small) {"),
}


@pytest.mark.parametrize("old, new", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(old, new):
    assert old in SMALL
    with pytest.raises(LibertyError):
        libparse.parse(SMALL.replace(old, new, 1))


TABLE_FAULTS = {
    "short row":          ('"3.0, 5.0, 11.0"', '"3.0, 5.0"'),
    "long row":           ('"3.0, 5.0, 11.0"', '"3.0, 5.0, 11.0, 12.0"'),
    "missing row":        ('"3.0, 5.0, 11.0", \\\n', ""),
    "index not rising":   ('index_1 ("0.1, 0.2, 0.4")', 'index_1 ("0.1, 0.4, 0.2")'),
    "index repeated":     ('index_2 ("0.01, 0.02, 0.06")', 'index_2 ("0.01, 0.02, 0.02")'),
    "value not a number": ('"1.0, 2.0, 4.0"', '"1.0, two, 4.0"'),
}


@pytest.mark.parametrize("old, new", TABLE_FAULTS.values(), ids=TABLE_FAULTS.keys())
def test_garbled_table_fails(old, new):
    assert old in SMALL
    with pytest.raises(LibertyError):
        small_table(text=SMALL.replace(old, new, 1))


# --- lookup ------------------------------------------------------------------

def test_table_from_template():
    table = small_table()
    assert (table.index_1, table.index_2, table.values) == (SLEW, LOAD, RISE)


def test_lookup_at_grid_points():
    table = small_table()
    for i, slew in enumerate(SLEW):
        for j, load in enumerate(LOAD):
            assert table.lookup(slew, load) == pytest.approx(RISE[i][j])


# Worked out on paper from RISE.
# (0.25, 0.03): u = 0.05 / 0.2 = 0.25, v = 0.01 / 0.04 = 0.25 in the upper cell,
#   0.5625 * 5 + 0.1875 * 11 + 0.1875 * 9 + 0.0625 * 13 = 7.375
# (0.15, 0.015): u = v = 0.5 in the lower cell, (1 + 2 + 3 + 5) / 4 = 2.75
# (0.6, 0.06): two steps of 2 past 13 along the slew, 11 + 2 * 2 = 15
# (0.05, 0.01): half a step before 1 on a slope of 2, 1 - 0.5 * 2 = 0
# (0.5, 0.08): u = v = 1.5 in the upper cell, 14 + 1.5 * (15 - 14) = 15.5
# (0.2, 0.0): v = -1 in the lower load cell of row 1, 3 - 1 * (5 - 3) = 1
LOOKUPS = [
    (0.25, 0.03,  7.375),
    (0.15, 0.015, 2.75),
    (0.6,  0.06,  15.0),
    (0.05, 0.01,  0.0),
    (0.5,  0.08,  15.5),
    (0.2,  0.0,   1.0),
]


@pytest.mark.parametrize("slew, load, value", LOOKUPS)
def test_lookup_off_grid(slew, load, value):
    assert small_table().lookup(slew, load) == pytest.approx(value)


def test_table_with_own_index():
    table = small_table("cell_fall")
    assert (table.index_1, table.index_2) == ([0.1, 0.3], [0.01, 0.03])
    assert table.lookup(0.2, 0.02) == pytest.approx((0.5 + 0.7 + 0.9 + 1.5) / 4)


# --- arcs --------------------------------------------------------------------

MISSING_ARCS = [
    ("bf_case", "Y", "B", "cell_rise"),
    ("bf_case", "Y", "A", "rise_power"),
    ("bf_case", "Z", "A", "cell_rise"),
    ("bf_none", "Y", "A", "cell_rise"),
]


@pytest.mark.parametrize("cell, pin, related, kind", MISSING_ARCS)
def test_missing_arc_fails(cell, pin, related, kind):
    library = libparse.parse(SMALL)
    with pytest.raises(LibertyError):
        libparse.timing_table(library, cell, pin, related, kind)


def test_table_without_template_or_index_fails():
    text = SMALL.replace("lu_table_template (case_delay)", "lu_table_template (other_delay)")
    with pytest.raises(LibertyError, match="without index"):
        small_table(text=text)


# --- timing groups of one related pin --------------------------------------------

TWO_GROUPS = """library (two) {
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); }
  cell (c) {
    pin (Z) {
      timing () { related_pin : "OE"; timing_type : three_state_enable;
        cell_rise (t) { values ("1, 2", "3, 4"); } }
      timing () { related_pin : "OE"; timing_type : three_state_disable;
        cell_rise (t) { values ("5, 6", "7, 8"); } }
    }
  }
}
"""


def test_two_groups_need_a_timing_type():
    library = libparse.parse(TWO_GROUPS)
    with pytest.raises(libparse.LibertyError, match="2 cell_rise tables"):
        libparse.timing_table(library, "c", "Z", "OE", "cell_rise")


@pytest.mark.parametrize("kind, first", [("three_state_enable", 1.0), ("three_state_disable", 5.0)])
def test_timing_type_picks_its_group(kind, first):
    library = libparse.parse(TWO_GROUPS)
    table = libparse.timing_table(library, "c", "Z", "OE", "cell_rise", kind)
    assert table.values[0][0] == first


def test_one_dimensional_table_reads_along_index_1():
    library = libparse.parse('library (one) { cell (c) { pin (G) { timing () { related_pin : "G"; '
                             'timing_type : min_pulse_width; rise_constraint (p) { index_1 ("0.02, 0.1, 0.5"); '
                             'values ("0.07, 0.12, 0.8"); } } } } }')
    timing = library.one("cell", "c").one("pin", "G").find("timing")[0]
    table = libparse.Table(timing.one("rise_constraint"))
    assert [row[0] for row in table.values] == [0.07, 0.12, 0.8]
    assert table.lookup(0.06) == pytest.approx(0.095)
