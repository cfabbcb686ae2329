# ----------------------------------------------------------------------------
# test_paths.py  OpenSTA against ngspice path check tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import libparse, paths
from char.decks import CharError, load_corners, load_table
from char.midpoints import listed_misses

ROOT = Path(__file__).resolve().parents[1]
TT_LIB = ROOT / "lib" / "bf_slices_tt_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"

# an arrival is the difference of two values printed to 1e-6 ns
AGREEMENT = 2 * paths.STA_RESOLUTION


@pytest.fixture(scope="module")
def table():
    return load_table()


def make_path(table, stages, name="case", slew=0.03, load=0.005):
    return paths.build_path({"name": name, "slew_ns": slew, "load_pf": load, "stages": stages}, table)


INVERTERS = [{"cell": "bf_inv_1", "pin": "A", "output": "Y"}] * 2


# --- two inverters worked out from the tables -----------------------------------
# Stage 1 is looked up at the input slew and the edge capacitance of stage 2's A,
# stage 2 at stage 1's output transition and the final load. An inverting stage
# turns the edge, so the rising input times cell_fall then cell_rise.

def table_arrivals(library, edge, slew, load, swapped=False):
    first = paths.OTHER[edge]
    second = edge
    if swapped:
        first, second = second, first
    attributes = library.one("cell", "bf_inv_1").one("pin", "A").attributes
    capacitance = float(attributes[f"{first}_capacitance"])

    def look(kind, at_slew, at_load):
        return libparse.timing_table(library, "bf_inv_1", "Y", "A", kind).lookup(at_slew, at_load)

    stage_1 = look(f"cell_{first}", slew, capacitance)
    transition = look(f"{first}_transition", slew, capacitance)
    stage_2 = look(f"cell_{second}", transition, load)
    return stage_1, stage_1 + stage_2


@pytest.mark.parametrize("edge", paths.EDGES)
def test_two_inverters_match_the_tables(table, tmp_path, edge):
    path = make_path(table, INVERTERS)
    figures = paths.run_sta(path, table, TT_LIB, tmp_path / "sta")
    arrivals, _ = figures[edge]
    stage_1, total = table_arrivals(libparse.read(TT_LIB), edge, path.slew_ns, path.load_pf)
    assert abs(arrivals[0] - stage_1) <= AGREEMENT
    assert abs(arrivals[1] - total) <= AGREEMENT


@pytest.mark.parametrize("edge", paths.EDGES)
def test_two_inverters_with_edges_swapped_fail(table, tmp_path, edge):
    path = make_path(table, INVERTERS)
    arrivals, _ = paths.run_sta(path, table, TT_LIB, tmp_path / "sta")[edge]
    _, total = table_arrivals(libparse.read(TT_LIB), edge, path.slew_ns, path.load_pf, swapped=True)
    assert abs(arrivals[1] - total) > AGREEMENT


# --- path table ------------------------------------------------------------------

def test_committed_paths_cover_every_cell_with_arcs(table):
    limit, found = paths.load_paths(table=table)
    assert limit == 5.0
    assert paths.uncovered(found, table) == []
    assert any(len(stage.loads) >= 1 for item in found for stage in item.stages)


def test_uncovered_cell_is_named(table):
    path = make_path(table, INVERTERS)
    assert "bf_cfgbit" in paths.uncovered([path], table)


@pytest.mark.parametrize("stage, message", [
    ({"cell": "bf_nand2_1", "pin": "A", "output": "Y"}, "left untied"),
    ({"cell": "bf_nand2_1", "pin": "A", "output": "Y", "tie": {"B": 0}}, "characterised with B"),
    ({"cell": "bf_nand2_1", "pin": "A", "output": "Y", "tie": {"B": 2}}, "not 0 or 1"),
    ({"cell": "bf_nand2_1", "pin": "A", "output": "Y", "tie": {"A": 1, "B": 1}}, "no other input A"),
    ({"cell": "bf_tbuf", "pin": "OE", "output": "Z", "tie": {"A": 1}}, "0 combinational arcs"),
    ({"cell": "bf_cfgbit", "pin": "BL", "output": "Q",
      "tie": {"WL": 1, "RWL": 0, "RWLB": 0}}, "opposite"),
    ({"cell": "bf_tiehi", "pin": "H", "output": "H"}, "no arcs"),
])
def test_bad_stage_fails(table, stage, message):
    with pytest.raises(paths.PathError, match=message):
        make_path(table, [stage])


@pytest.mark.parametrize("key, value", [("slew_ns", 0), ("load_pf", -0.001), ("slew_ns", "fast")])
def test_bad_slew_or_load_fails(table, key, value):
    entry = {"name": "case", "slew_ns": 0.03, "load_pf": 0.005, "stages": INVERTERS, key: value}
    with pytest.raises(paths.PathError, match=key):
        paths.build_path(entry, table)


def test_missing_path_table_fails(tmp_path, table):
    with pytest.raises(paths.PathError, match="not found"):
        paths.load_paths(tmp_path / "paths.toml", table)


def test_output_edges_follow_the_inversions(table):
    path = make_path(table, [{"cell": "bf_inv_1", "pin": "A", "output": "Y"},
                             {"cell": "bf_buf_1", "pin": "A", "output": "X"},
                             {"cell": "bf_inv_1", "pin": "A", "output": "Y"}])
    assert [paths.output_edge(path, position, "rise") for position in (1, 2, 3)] == ["fall", "fall", "rise"]
    assert [paths.output_edge(path, position, "fall") for position in (1, 2, 3)] == ["rise", "rise", "fall"]


# --- netlists and decks ------------------------------------------------------------

CFGBIT = [{"cell": "bf_cfgbit", "pin": "BL", "output": "Q", "tie": {"WL": 1, "RWL": 0, "RWLB": 1}},
          {"cell": "bf_inv_1", "pin": "A", "output": "Y",
           "loads": [{"cell": "bf_nand2_1", "pin": "B", "tie": {"A": 1}}]}]
PORTS = {"bf_cfgbit": ["WL", "BL", "RWL", "RWLB", "RBL", "Q", "QB", "VDD", "VSS"],
         "bf_inv_1": ["A", "Y", "VDD", "VSS"], "bf_nand2_1": ["A", "B", "Y", "VDD", "VSS"]}


def test_open_latch_is_clocked_and_ties_use_tie_cells(table):
    path = make_path(table, CFGBIT)
    netlist = paths.sta_netlist(path, table)
    assert ".WL(enable)" in netlist and ".RWL(tie_zero)" in netlist and ".RWLB(tie_one)" in netlist
    assert "bf_nand2_1 s2_load1 (.B(out), .A(tie_one));" in netlist
    script = paths.sta_script(path, table, TT_LIB, "path.v")
    assert "create_clock -name enable" in script and "set_input_delay" in script


def test_plain_path_has_no_clock(table):
    path = make_path(table, INVERTERS)
    assert "enable" not in paths.sta_netlist(path, table)
    assert "create_clock" not in paths.sta_script(path, table, TT_LIB, "path.v")


def test_deck_ties_on_the_supplies(table):
    path = make_path(table, CFGBIT)
    netlists = {cell: Path(f"/cells/{cell}.spice") for cell in PORTS}
    deck = paths.path_deck(path, netlists, PORTS, load_corners()["tt"])
    assert "Xs1 vdd in vss vdd s1_rbl n1 s1_qb vdd vss bf_cfgbit" in deck
    assert "Xs2_load1 vdd out s2_load1_y vdd vss bf_nand2_1" in deck
    assert "CL out 0 0.005p" in deck
    assert "set num_threads=1" in deck
    for cell in PORTS:
        assert deck.count(f".include /cells/{cell}.spice") == 1


# --- OpenSTA report parser -----------------------------------------------------------

def sta_lines(count):
    return [f"ARRIVAL {position} {0.03 * position:.6f} {0.03 * position + 0.001:.6f} 0.020000 0.021000"
            for position in range(count + 1)]


def test_sta_lines_parse(table):
    path = make_path(table, INVERTERS)
    figures = paths.sta_figures(path, paths.parse_sta(sta_lines(2), path, "case"), "case")
    # rising input: stage 1 falls, stage 2 rises
    assert figures["rise"][0] == pytest.approx([0.031, 0.06])
    assert figures["fall"][0] == pytest.approx([0.029, 0.06])


@pytest.mark.parametrize("position", [0, 1, 2])
def test_missing_sta_line_fails(table, position):
    path = make_path(table, INVERTERS)
    lines = sta_lines(2)
    del lines[position]
    with pytest.raises(paths.PathError, match="no arrival"):
        paths.parse_sta(lines, path, "case")


@pytest.mark.parametrize("line", ["ARRIVAL 1 0.03 0.03 0.02", "ARRIVAL 1 0.03 x 0.02 0.02",
                                  "ARRIVAL 1 0.03 0.03 0.0 0.02", "ARRIVAL 3 0.03 0.03 0.02 0.02",
                                  "Error: path.v line 3, syntax error", "Warning: port one not found"])
def test_garbled_sta_line_fails(table, line):
    path = make_path(table, INVERTERS)
    lines = sta_lines(2)
    lines[1] = line
    with pytest.raises(paths.PathError):
        paths.parse_sta(lines, path, "case")


def test_arrival_before_the_input_fails(table):
    # a latch output whose latest arrival comes from its enable, not the path input
    path = make_path(table, INVERTERS)
    lines = sta_lines(2)
    lines[0] = "ARRIVAL 0 2.000000 2.000000 0.030000 0.030000"
    with pytest.raises(paths.PathError, match="not from the input"):
        paths.sta_figures(path, paths.parse_sta(lines, path, "case"), "case")


# --- ngspice parser ---------------------------------------------------------------------

def spice_lines():
    # two inverters at tt: the rising input leaves stage 1 low and stage 2 high
    return ["STAGE rise 1 2.6e-11 1.5e-11 0.0001", "STAGE rise 2 5.5e-11 1.9e-11 1.1999",
            "STAGE fall 1 2.8e-11 1.8e-11 1.1999", "STAGE fall 2 5.9e-11 1.6e-11 0.0001"]


def test_spice_lines_parse(table):
    path = make_path(table, INVERTERS)
    figures = paths.parse_spice(spice_lines(), path, load_corners()["tt"], "case")
    assert figures["rise"][0] == pytest.approx([0.026, 0.055])
    assert figures["fall"][1] == pytest.approx([0.018, 0.016])


@pytest.mark.parametrize("line", ["STAGE rise 1 2.6e-11 1.5e-11", "STAGE rise 1 $&d_rise_1 1.5e-11 0.0001",
                                  "STAGE rise 3 2.6e-11 1.5e-11 0.0001", "STAGE up 1 2.6e-11 1.5e-11 0.0001",
                                  "STAGE rise 1 -2.6e-11 1.5e-11 0.0001", "STAGE rise 1 2.6e-11 1.5e-11 0.6",
                                  "STAGE rise 2 5.5e-11 1.9e-11 1.1999", "d_rise_1 = 2.6e-11"])
def test_garbled_spice_line_fails(table, line):
    path = make_path(table, INVERTERS)
    lines = spice_lines()
    lines[0] = line
    with pytest.raises(paths.PathError):
        paths.parse_spice(lines, path, load_corners()["tt"], "case")


def test_missing_spice_line_fails(table):
    path = make_path(table, INVERTERS)
    with pytest.raises(paths.PathError, match="no fall figures"):
        paths.parse_spice(spice_lines()[:3], path, load_corners()["tt"], "case")


# --- judge ----------------------------------------------------------------------------------
# 400 ps in ngspice, 5 % limit: 20 ps either way passes

@pytest.mark.parametrize("sign", [1, -1])
def test_limit_just_under_and_just_over(sign):
    ok, error = paths.judge(0.4 * (1 + sign * 0.0499), 0.4, 5.0)
    assert ok and error == pytest.approx(sign * 4.99)
    ok, error = paths.judge(0.4 * (1 + sign * 0.0501), 0.4, 5.0)
    assert not ok and error == pytest.approx(sign * 5.01)


@pytest.mark.parametrize("sta_ns, spice_ns", [(0.4, 0.0), (0.4, -0.1), (float("nan"), 0.4)])
def test_unusable_delay_fails(sta_ns, spice_ns):
    with pytest.raises(paths.PathError):
        paths.judge(sta_ns, spice_ns, 5.0)


def result(name, error, corner="tt", edge="rise"):
    return paths.Result(name, corner, edge, [], 0.4 * (1 + error / 100), 0.4, error, abs(error) <= 5.0)


@pytest.mark.parametrize("first, second, chosen", [(3.0, -6.0, "low"), (-6.0, 3.0, "low"),
                                                   (7.0, -6.0, "high"), (-6.0, 7.0, "high")])
def test_worst_path_in_either_order(first, second, chosen):
    names = {3.0: "mild", -6.0: "low", 7.0: "high"}
    results = [result(names[first], first), result(names[second], second)]
    assert paths.worst(results).path == chosen
    assert paths.worst(list(reversed(results))).path == chosen


def test_worst_of_nothing_fails():
    with pytest.raises(paths.PathError):
        paths.worst([])


# --- pending list ---------------------------------------------------------------------------

def test_listed_misses_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("slices:routed   no block yet\n"
                       "project:paths:mixed7/tt/fall   13.5 % high\n")
    assert listed_misses(pending, paths.ROW) == {"mixed7/tt/fall": "13.5 % high"}


def test_listed_miss_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("project:paths:mixed7/tt/fall\n")
    with pytest.raises(CharError, match="no reason"):
        listed_misses(pending, paths.ROW)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        listed_misses(tmp_path / "pending", paths.ROW)


def test_misses_sorted_against_the_list():
    results = [result("mixed7", 13.5, edge="fall"), result("mixed7", 8.9), result("slow", 1.0)]
    listed = {"mixed7/tt/fall": "high", "slow/tt/rise": "was high", "slow/ss/rise": "high",
              "gone/tt/rise": "no such path", "mixed7/tt/up": "no such edge"}
    run = {("mixed7", "tt"), ("slow", "tt")}
    known = run | {("mixed7", "ss"), ("slow", "ss")}
    unlisted, covered, stale = paths.sort_results(results, listed, run, known)
    assert [item.key for item in unlisted] == ["mixed7/tt/rise"]
    assert [item.key for item in covered] == ["mixed7/tt/fall"]
    # slow/ss was not run, so its row stands
    assert stale == ["gone/tt/rise", "mixed7/tt/up", "slow/tt/rise"]


# --- missing tools and inputs -------------------------------------------------------------------

def test_missing_sta_fails(table, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="sta not found"):
        paths.run_sta(make_path(table, INVERTERS), table, TT_LIB, tmp_path / "sta")


def test_missing_ngspice_fails(table, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="ngspice not found"):
        paths.run_spice(make_path(table, INVERTERS), EXTRACTED, load_corners()["tt"], tmp_path / "spice")


def test_missing_extracted_netlist_fails(table, tmp_path):
    with pytest.raises(paths.PathError, match="bf_inv_1.spice not found"):
        paths.run_spice(make_path(table, INVERTERS), tmp_path, load_corners()["tt"], tmp_path / "spice")


def test_missing_liberty_fails(table, tmp_path):
    with pytest.raises(paths.PathError, match="not found"):
        paths.run_sta(make_path(table, INVERTERS), table, tmp_path / "none.lib", tmp_path / "sta")


def test_garbled_liberty_fails(table, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (bf_inv_1) {\n    area : 1;\n")
    with pytest.raises(paths.PathError):
        paths.run_sta(make_path(table, INVERTERS), table, garbled, tmp_path / "sta")


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "slew_lower"),
    ("output_threshold_pct_fall : 50;", "", "output_threshold_pct_fall is not set"),
    ("delay_model : table_lookup;", "delay_model : table_lookup;\n  default_wire_load : small;", "wire load"),
])
def test_liberty_the_paths_cannot_use_fails(table, tmp_path, old, new, message):
    text = TT_LIB.read_text()
    assert old in text
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(old, new))
    with pytest.raises(paths.PathError, match=message):
        paths.run_sta(make_path(table, INVERTERS), table, changed, tmp_path / "sta")


def test_missing_liberty_folder_exits(tmp_path):
    with pytest.raises(SystemExit) as stop:
        paths.main(["mixed7", "--corner", "tt", "--lib", str(tmp_path), "--work", str(tmp_path / "work")])
    assert stop.value.code != 0
