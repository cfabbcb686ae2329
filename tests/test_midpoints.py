# ----------------------------------------------------------------------------
# test_midpoints.py  between-grid-point table check tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import liberty, libparse, midpoints
from char.decks import CharError, load_corners, load_table

CASES = Path(__file__).with_name("cases")


# --- midpoint choice ---------------------------------------------------------

def test_halfway():
    assert midpoints.halfway([0.01, 0.03, 0.07]) == pytest.approx([0.02, 0.05])


def test_midpoints_cover_window_diagonal_and_far_corners():
    slews = [0.02, 0.04, 0.06, 0.2, 1.0]
    loads = [0.001, 0.005, 0.01, 0.1, 0.3]
    chosen = {(i, j) for i, j, _, _ in midpoints.midpoints(slews, loads)}
    window = {(i, j) for i in range(2) for j in range(2)}
    assert window <= chosen
    assert {(2, 2), (3, 3)} <= chosen
    assert {(0, 3), (3, 0)} <= chosen
    assert (1, 3) not in chosen and (3, 1) not in chosen


def test_window_edges_belong_to_window():
    assert midpoints.in_window(0.08, 0.012)
    assert not midpoints.in_window(0.0805, 0.012)
    assert not midpoints.in_window(0.08, 0.0125)


# --- tolerances --------------------------------------------------------------
# reference 0.100 ns: 1 % is 1.0 ps, 2 % is 2.0 ps, 5 % is 5.0 ps

@pytest.mark.parametrize("kind, slew, load, allowed", [
    ("cell_rise",       0.05, 0.005, 0.001),
    ("cell_fall",       0.05, 0.005, 0.001),
    ("rise_transition", 0.05, 0.005, 0.002),
    ("fall_transition", 0.05, 0.005, 0.002),
    ("cell_rise",       0.5,  0.005, 0.005),
    ("fall_transition", 0.05, 0.1,   0.005),
])
def test_limit_just_past_fails_both_sides(kind, slew, load, allowed):
    for sign in (1, -1):
        ok, _ = midpoints.judge(0.1 + sign * allowed * 1.01, 0.1, slew, load, kind)
        assert not ok
        ok, _ = midpoints.judge(0.1 + sign * allowed * 0.99, 0.1, slew, load, kind)
        assert ok


def test_floor_inside_window():
    # 10 ps: 1 % is 0.1 ps, below the 0.25 ps floor
    assert midpoints.judge(0.01024, 0.010, 0.03, 0.002, "cell_rise")[0]
    assert not midpoints.judge(0.01026, 0.010, 0.03, 0.002, "cell_rise")[0]


def test_floor_outside_window():
    # 20 ps: 5 % is 1 ps, below the 2 ps floor
    assert midpoints.judge(0.0219, 0.020, 0.5, 0.002, "cell_fall")[0]
    assert not midpoints.judge(0.0221, 0.020, 0.5, 0.002, "cell_fall")[0]


@pytest.mark.parametrize("table_ns, spice_ns", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1)])
def test_non_positive_transition_fails(table_ns, spice_ns):
    with pytest.raises(CharError):
        midpoints.judge(table_ns, spice_ns, 0.05, 0.005, "rise_transition")


def test_negative_delay_judged_by_size():
    # -10 ps against -10.2 ps outside the window: 2 ps floor
    assert midpoints.judge(-0.010, -0.0102, 2.0, 0.002, "cell_fall")[0]
    assert not midpoints.judge(-0.010, -0.0125, 2.0, 0.002, "cell_fall")[0]


def test_delay_not_a_number_fails():
    with pytest.raises(CharError):
        midpoints.judge(float("nan"), 0.1, 0.05, 0.005, "cell_rise")


def test_unknown_table_fails():
    with pytest.raises(CharError):
        midpoints.judge(0.1, 0.1, 0.05, 0.005, "rise_power")


# --- inputs ------------------------------------------------------------------

def arc_job(tmp_path, library_path):
    table = load_table()
    corner = load_corners()["tt"]
    entry = table["bf_inv_1"]
    netlist = tmp_path / "bf_inv_1.spice"
    netlist.write_text(".subckt bf_inv_1 A Y VDD VSS\n.ends bf_inv_1\n")
    return ("bf_inv_1", entry, corner, entry["arcs"][0], netlist, tmp_path / "run", library_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(libparse.LibertyError, match="not found"):
        midpoints.compare_arc(arc_job(tmp_path, tmp_path / "none.lib"))


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (bf_inv_1) {\n    area : 1;\n")
    with pytest.raises(libparse.LibertyError):
        midpoints.compare_arc(arc_job(tmp_path, garbled))


def test_liberty_without_the_arc_fails(tmp_path):
    with pytest.raises(libparse.LibertyError):
        midpoints.compare_arc(arc_job(tmp_path, CASES / "char_small.lib"))


def test_missing_liberty_folder_exits(tmp_path):
    with pytest.raises(SystemExit) as stop:
        midpoints.main(["bf_inv_1", "--lib", str(tmp_path), "--work", str(tmp_path / "work"),
                        "--report", str(tmp_path / "report.txt")])
    assert stop.value.code != 0


# --- listed misses -----------------------------------------------------------

def row(cell, arc, ok):
    return (cell, "tt", arc, "cell_rise", 0.05, 0.005, 0.1, 0.1, 0.001, ok)


def test_listed_misses_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("slices:routed   no block yet\n"
                       "project:midpoints:bf_tbuf/OE-Z+en   enable tables miss at 1 fF\n")
    assert midpoints.listed_misses(pending) == {"bf_tbuf/OE-Z+en": "enable tables miss at 1 fF"}


def test_listed_miss_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("project:midpoints:bf_tbuf/OE-Z+en\n")
    with pytest.raises(CharError, match="no reason"):
        midpoints.listed_misses(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        midpoints.listed_misses(tmp_path / "pending")


@pytest.mark.parametrize("order", [1, -1])
def test_listed_and_unlisted_failures_sorted(order):
    rows = [row("bf_tbuf", "OE-Z+en", False), row("bf_inv_1", "A-Y", False),
            row("bf_inv_1", "A-Y", True)][::order]
    unlisted, covered, stale = midpoints.sort_rows(rows, {"bf_tbuf/OE-Z+en": "reason"})
    assert [item[0] for item in unlisted] == ["bf_inv_1"]
    assert [item[0] for item in covered] == ["bf_tbuf"]
    assert stale == []


def test_listed_row_with_no_failure_is_stale():
    rows = [row("bf_tbuf", "OE-Z+en", True), row("bf_inv_1", "A-Y", True)]
    unlisted, covered, stale = midpoints.sort_rows(rows, {"bf_tbuf/OE-Z+en": "reason"})
    assert unlisted == [] and covered == []
    assert stale == ["bf_tbuf/OE-Z+en"]


def test_three_state_arc_takes_outside_bar_in_window():
    # 100 ps at a window point: 1.5 % passes the 5 % bar of a three-state arc, not the 1 % of a ring arc
    assert midpoints.judge(0.1015, 0.1, 0.05, 0.005, "cell_rise", ring=False)[0]
    assert not midpoints.judge(0.1015, 0.1, 0.05, 0.005, "cell_rise", ring=True)[0]


# --- three-state load axis ---------------------------------------------------

def tbuf_library(z_lines):
    text = ("library (case) {\n  cell (bf_tbuf) {\n    pin (Z) {\n      direction : output;\n"
            + z_lines + "    }\n    pin (Y) {\n      direction : output;\n    }\n  }\n}\n")
    return libparse.parse(text)


@pytest.mark.parametrize("rise, fall", [(0.0019, 0.0025), (0.0025, 0.0019)])
def test_offstate_capacitance_by_edge(rise, fall):
    library = tbuf_library(f'      three_state : "!OE";\n      rise_capacitance : {rise};\n'
                           f"      fall_capacitance : {fall};\n")
    own = midpoints.offstate_capacitance(library, "bf_tbuf", "Z")
    assert own == {"rise": rise, "fall": fall}
    assert liberty.output_edge("cell_rise") == liberty.output_edge("rise_transition") == "rise"
    assert liberty.output_edge("cell_fall") == liberty.output_edge("fall_transition") == "fall"


def test_ordinary_output_has_no_offstate_capacitance():
    assert midpoints.offstate_capacitance(tbuf_library(""), "bf_tbuf", "Y") == {"rise": 0.0, "fall": 0.0}


@pytest.mark.parametrize("z_lines", [
    '      three_state : "!OE";\n      rise_capacitance : 0.002;\n',
    '      three_state : "!OE";\n      rise_capacitance : 0.002;\n      fall_capacitance : much;\n',
    '      three_state : "!OE";\n      rise_capacitance : -0.002;\n      fall_capacitance : 0.002;\n',
])
def test_missing_or_garbled_offstate_capacitance_fails(z_lines):
    with pytest.raises(CharError, match="capacitance"):
        midpoints.offstate_capacitance(tbuf_library(z_lines), "bf_tbuf", "Z")
