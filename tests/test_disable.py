# ----------------------------------------------------------------------------
# test_disable.py  three-state disable check tests
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from char import decks, disable, libparse
from char.disable import Case, DisableError, Result
from char.liberty import library_name

CASES = Path(__file__).with_name("cases")
ROOT = Path(__file__).resolve().parents[1]


# --- limit -------------------------------------------------------------------

@pytest.mark.parametrize("liberty_ps, spice_ps, passes", [
    (210.0, 200.0, True),        # 5 % of 200 ps is 10 ps
    (210.1, 200.0, False),
    (189.9, 200.0, False),
    (190.0, 200.0, True),
    (12.0, 10.0, True),          # 2 ps where 5 % is less
    (12.1, 10.0, False),
    (7.9, 10.0, False),
])
def test_delay_just_past_the_limit_fails_either_way(liberty_ps, spice_ps, passes):
    assert disable.judge(liberty_ps, spice_ps) is passes


@pytest.mark.parametrize("liberty_ps, spice_ps", [(float("nan"), 10.0), (10.0, float("inf"))])
def test_delay_not_a_number_fails(liberty_ps, spice_ps):
    with pytest.raises(DisableError):
        disable.judge(liberty_ps, spice_ps)


# --- worst and listing -------------------------------------------------------

def result(cell, edge, liberty_ps, spice_ps):
    return Result(Case(cell, "tt", 0.3, edge), liberty_ps, spice_ps)


def test_worst_is_the_largest_error_either_way_in_either_order():
    fast = result("bf_cfgbit", "rise", 8.8, 29.3)
    slow = result("bf_tbuf", "fall", 30.0, 20.0)
    assert disable.worst([fast, slow]) is fast
    assert disable.worst([slow, fast]) is fast
    over = result("bf_tbuf", "rise", 60.0, 29.3)
    assert disable.worst([fast, over]) is over
    assert disable.worst([over, fast]) is over


def test_worst_of_nothing_fails():
    with pytest.raises(DisableError):
        disable.worst([])


def test_listed_and_stale_rows():
    miss = result("bf_cfgbit", "rise", 8.8, 29.3)
    other = result("bf_cfgbit", "fall", 35.0, 54.0)
    passing = result("bf_tbuf", "fall", 91.8, 91.9)
    gone = "bf_tbuf/tt/2500ps/cell_rise"
    known = {item.case.key for item in (miss, other, passing)} | {gone}
    listed = {miss.case.key: "r", passing.case.key: "r", gone: "r", "bf_nokit/tt/1ps/cell_rise": "r"}
    unlisted, covered, stale = disable.sort_results([miss, other, passing], listed, known)
    assert unlisted == [other]
    assert covered == [miss]
    assert stale == sorted([passing.case.key, gone, "bf_nokit/tt/1ps/cell_rise"])


def test_keys_name_cell_corner_slew_and_table():
    assert Case("bf_cfgbit", "ss", 2.5, "rise").key == "bf_cfgbit/ss/2500ps/cell_rise"


# --- case table ----------------------------------------------------------------

def test_case_table_of_the_project_reads():
    table = disable.load_cases()
    assert len(disable.cases(table)) == len(table["cells"]) * len(table["corners"]) * len(table["slew_ns"]) * 2
    for cell in table["cells"]:
        disable.disable_arc(decks.load_table(), cell)


@pytest.mark.parametrize("text", [
    "this is not toml = = 1\n",
    'corners = ["tt"]\nslew_ns = [0.3]\n',
    'cells = []\ncorners = ["tt"]\nslew_ns = [0.3]\n',
    'cells = ["bf_tbuf"]\ncorners = []\nslew_ns = [0.3]\n',
    'cells = ["bf_tbuf"]\ncorners = ["tt"]\nslew_ns = []\n',
    'cells = ["bf_tbuf"]\ncorners = ["tt"]\nslew_ns = [-0.3]\n',
])
def test_garbled_case_table_fails(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(DisableError):
        disable.load_cases(path)


def test_missing_case_table_fails(tmp_path):
    with pytest.raises(DisableError):
        disable.load_cases(tmp_path / "none.toml")


@pytest.mark.parametrize("cell", ["bf_inv_1", "bf_nokit"])
def test_cell_without_one_disable_arc_fails(cell):
    with pytest.raises(DisableError):
        disable.disable_arc(decks.load_table(), cell)


# --- two copies ------------------------------------------------------------------
# The copies share every input and nothing else: the held output sits on its
# own source in each, and every other output has its own net.

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def bit_deck(tmp_path):
    netlist = tmp_path / "bf_cfgbit.spice"
    netlist.write_text(".subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS\n.ends bf_cfgbit\n")
    entry, arc = disable.disable_arc(decks.load_table(), "bf_cfgbit")
    return disable.disable_deck("bf_cfgbit", entry, arc, netlist, CORNER, 0.3, "rise").split("\n")


def test_copies_share_only_their_inputs(tmp_path):
    deck = bit_deck(tmp_path)
    first = next(line for line in deck if line.startswith("XA ")).split()[1:-1]
    second = next(line for line in deck if line.startswith("XB ")).split()[1:-1]
    ports = ["WL", "BL", "RWL", "RWLB", "RBL", "Q", "QB", "VDD", "VSS"]
    shared = {port for port, a, b in zip(ports, first, second) if a == b}
    assert shared == {"WL", "BL", "RWL", "RWLB", "VDD", "VSS"}
    assert dict(zip(ports, first))["RBL"] == "above"
    assert dict(zip(ports, second))["RBL"] == "below"


def test_complement_follows_the_enable_and_the_side_input_holds(tmp_path):
    deck = bit_deck(tmp_path)
    assert "BC_RWLB c_rwlb 0 V=1.2-v(enable)" in deck
    assert "VS_WL s_wl 0 1.2" in deck
    assert "VDATA data 0 0.0" in deck


@pytest.mark.parametrize("lines", [[], ["DELAY"], ["DELAY x"], ["OFF 1e-10"], ["DELAY 1e-10", "DELAY 2e-10"],
                                   ["DELAY nan"]])
def test_garbled_result_fails(lines):
    with pytest.raises(DisableError):
        disable.parse_delay(lines, "case")


# --- whole check on the graded stand-in --------------------------------------------
# OE falls over 0.5 ns (0.3 ns slew). The pull-up's conductance falls as
# 1 - t/T and reaches a tenth at 0.9 T, 0.2 ns after OE's 50 %; the
# pull-down's falls as (1 - t/T)^2 and reaches it at (1 - sqrt(0.1)) T,
# 0.0919 ns after. A Liberty that states those figures passes, one 10 % off in
# either table fails, and one with the two tables swapped fails.

RAMP_NS = 0.3 / 0.6
FALL_NS, RISE_NS = 0.4 * RAMP_NS, (0.5 - math.sqrt(0.1)) * RAMP_NS


def run_check(tmp_path, rise_ns, fall_ns, pending_text=""):
    extracted = tmp_path / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(CASES / "tbuf_graded.spice", extracted / "bf_tbuf.spice")
    libs = tmp_path / "lib"
    libs.mkdir()
    text = (CASES / "disable_tbuf.lib").read_text().replace("RISE", f"{rise_ns:.6g}").replace("FALL", f"{fall_ns:.6g}")
    (libs / f"{library_name(decks.load_corners()['tt'])}.lib").write_text(text)
    cases = tmp_path / "cases.toml"
    cases.write_text('cells = ["bf_tbuf"]\ncorners = ["tt"]\nslew_ns = [0.3]\n')
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return disable.main(["--lib", str(libs), "--extracted", str(extracted), "--work", str(tmp_path / "work"),
                         "--cases", str(cases), "--pending", str(pending)])


def test_stand_in_passes_a_true_liberty(tmp_path, capsys):
    run_check(tmp_path, RISE_NS, FALL_NS)
    report = capsys.readouterr().out
    assert "2 passed, 0 failed" in report
    found = {line.split()[0]: float(line.split()[2]) for line in report.splitlines() if line.startswith("bf_tbuf/")}
    assert found["bf_tbuf/tt/300ps/cell_fall"] == pytest.approx(FALL_NS * 1000, rel=0.02)
    assert found["bf_tbuf/tt/300ps/cell_rise"] == pytest.approx(RISE_NS * 1000, rel=0.02)


@pytest.mark.parametrize("rise_ns, fall_ns", [(RISE_NS * 1.1, FALL_NS), (RISE_NS, FALL_NS * 0.9), (FALL_NS, RISE_NS)])
def test_stand_in_fails_a_wrong_liberty(tmp_path, rise_ns, fall_ns):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, rise_ns, fall_ns)
    assert stop.value.code == 1


def test_listed_miss_does_not_fail_and_stale_row_fails(tmp_path, capsys):
    run_check(tmp_path / "a", RISE_NS * 1.1, FALL_NS, "project:disable:bf_tbuf/tt/300ps/cell_rise reason\n")
    assert "1 passed, 1 failed, 1 of them listed" in capsys.readouterr().out
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path / "b", RISE_NS, FALL_NS, "project:disable:bf_tbuf/tt/300ps/cell_rise reason\n")
    assert stop.value.code == 1


def test_missing_netlist_or_liberty_fails_to_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        disable.main(["--lib", str(tmp_path), "--extracted", str(tmp_path), "--work", str(tmp_path / "work"),
                      "--pending", str(tmp_path / "none")])
    assert "failed to run" in str(stop.value.code)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_without_the_disable_table_fails(tmp_path, edge):
    text = (CASES / "disable_tbuf.lib").read_text().replace("RISE", "0.09").replace("FALL", "0.2")
    arc = {"pin": "OE", "output": "Z"}
    assert disable.liberty_delay(libparse.parse(text), "bf_tbuf", arc, 0.3, edge) == pytest.approx(
        0.09 if edge == "rise" else 0.2)
    with pytest.raises(libparse.LibertyError):
        disable.liberty_delay(libparse.parse(text.replace(f"cell_{edge} (", f"{edge}_power (")), "bf_tbuf", arc,
                              0.3, edge)
