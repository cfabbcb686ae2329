# ----------------------------------------------------------------------------
# test_bithold.py  bit-line setup and hold check tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from char import bithold, decks, libparse, sequential
from char.bithold import Case, HoldError, Result
from char.decks import CharError
from char.liberty import library_name

CASES = Path(__file__).with_name("cases")
ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


# --- limit -------------------------------------------------------------------

@pytest.mark.parametrize("liberty_ps, need_ps, passes", [
    (-46.09, -43.79, True),      # 5 % of 46.09 ps is 2.30 ps
    (-46.09, -43.78, False),
    (-10.0, -8.01, True),        # 2 ps where 5 % is less
    (-10.0, -7.99, False),
    (30.0, 31.99, True),
    (30.0, 32.01, False),
    (-46.09, -120.0, True),      # a need well inside the Liberty's hold
])
def test_need_just_past_the_limit_fails(liberty_ps, need_ps, passes):
    assert bithold.judge(liberty_ps, need_ps) is passes


@pytest.mark.parametrize("liberty_ps, need_ps", [(float("nan"), -10.0), (-10.0, float("inf"))])
def test_need_not_a_number_fails(liberty_ps, need_ps):
    with pytest.raises(HoldError):
        bithold.judge(liberty_ps, need_ps)


# --- worst and listing -------------------------------------------------------

def result(corner, value, liberty_ps, need_ps):
    return Result(Case(corner, "hold", 0.0186, 0.0186, value), liberty_ps, need_ps)


def test_worst_is_the_least_margin_in_either_order():
    tight = result("tt", 0, -46.0, -44.0)
    loose = result("ss", 1, -46.0, -60.0)
    assert bithold.worst([tight, loose]) is tight
    assert bithold.worst([loose, tight]) is tight


def test_worst_leaves_out_a_refused_edge_in_either_order():
    tight = result("tt", 0, -46.0, -44.0)
    refused = result("ss", 1, None, 500.0)
    assert refused.passed
    assert bithold.worst([tight, refused]) is tight
    assert bithold.worst([refused, tight]) is tight
    with pytest.raises(HoldError):
        bithold.worst([refused])


def test_worst_of_nothing_fails():
    with pytest.raises(HoldError):
        bithold.worst([])


def test_listed_and_stale_rows():
    miss = result("tt", 0, -46.0, -20.0)
    other = result("ss", 0, -73.0, -30.0)
    passing = result("tt", 1, -34.0, -35.0)
    gone = "tt/hold/18.6ps/500ps/zero"
    known = {item.case.key for item in (miss, other, passing)} | {gone}
    listed = {miss.case.key: "reason", passing.case.key: "reason", gone: "reason", "xx/hold/1ps/1ps/zero": "r"}
    unlisted, covered, stale = bithold.sort_results([miss, other, passing], listed, known)
    assert unlisted == [other]
    assert covered == [miss]
    assert stale == sorted([passing.case.key, gone, "xx/hold/1ps/1ps/zero"])


def test_keys_name_corner_check_edges_and_value():
    assert Case("ss", "hold", 0.0186, 0.5, 1).key == "ss/hold/18.6ps/500ps/one"
    assert Case("tt", "setup", 2.5, 0.0186, 0).key == "tt/setup/2500ps/18.6ps/zero"


@pytest.mark.parametrize("check, value, kind", [("setup", 1, "rise_constraint"), ("setup", 0, "fall_constraint"),
                                                ("hold", 0, "rise_constraint"), ("hold", 1, "fall_constraint"),
                                                ("pulse", 0, "rise_constraint"), ("pulse", 1, "rise_constraint")])
def test_each_written_value_reads_the_table_of_its_data_edge(check, value, kind):
    assert bithold.constraint_kind(check, value) == kind


# --- case table ----------------------------------------------------------------

def test_case_table_of_the_project_reads():
    table = bithold.load_cases()
    per_corner = sum(len(group["checks"]) * len(group["data_ns"]) * len(group["enable_ns"]) * 2
                     for group in table["edges"])
    assert len(bithold.cases(table)) == per_corner * len(table["corners"])


def test_case_table_reaches_past_the_slews_that_the_liberty_accepts():
    # out to the 2.5 ns max_transition of the other input pins
    table = bithold.load_cases()
    found = bithold.cases(table)
    for check in ("setup", "hold"):
        assert any(case.check == check and case.enable_ns == 2.5 for case in found)
        assert any(case.check == check and case.data_ns == 2.5 for case in found)


HEAD = 'cell = "bf_cfgbit"\nenable = "WL"\ndata = "BL"\noutput = "Q"\n'
EDGES = '[[edges]]\nchecks = ["hold"]\ndata_ns = [0.0186]\nenable_ns = [0.0186]\n'


@pytest.mark.parametrize("text", [
    'cell = "bf_cfgbit"\nenable = "WL"\n',
    "this is not toml = = 1\n",
    HEAD + 'corners = ["tt"]\n',
    HEAD + 'corners = ["tt"]\nedges = []\n',
    HEAD + 'corners = ["tt"]\n' + EDGES.replace("[0.0186]\n", "[]\n", 1),
    HEAD + 'corners = ["tt"]\n' + EDGES.replace("[0.0186]\n", "[-1]\n", 1),
    HEAD + 'corners = ["tt"]\n' + EDGES.replace('["hold"]', '["recovery"]'),
    HEAD + 'corners = ["tt"]\n' + EDGES.replace('["hold"]', "[]"),
    HEAD + 'corners = ["tt"]\n' + EDGES.replace("enable_ns", "related_ns"),
    HEAD + "corners = []\n" + EDGES,
    HEAD + 'corners = ["tt"]\ndrivers = [{ cell = "bf_inv_1", input = "WL" }]\n' + EDGES,
])
def test_garbled_case_table_fails(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(HoldError):
        bithold.load_cases(path)


def test_case_named_twice_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(HEAD + 'corners = ["tt"]\n' + EDGES + EDGES)
    with pytest.raises(HoldError, match="twice"):
        bithold.cases(bithold.load_cases(path))


def test_missing_case_table_fails(tmp_path):
    with pytest.raises(HoldError):
        bithold.load_cases(tmp_path / "none.toml")


# --- Liberty -------------------------------------------------------------------
# The case tables differ in every entry, so a swapped edge or axis picks a
# wrong number.

TABLE = {"cell": "bf_cfgbit", "enable": "WL", "data": "BL"}


def test_liberty_need_by_check_value_and_slews():
    points = [("hold", 0.0186, 0.0186, 0), ("hold", 0.0186, 0.5, 0), ("hold", 0.5, 0.0186, 0),
              ("hold", 0.0186, 0.0186, 1), ("hold", 0.0186, 0.5, 1), ("hold", 0.5, 0.0186, 1),
              ("setup", 0.0186, 0.0186, 1), ("setup", 0.0186, 0.5, 1), ("setup", 0.5, 0.0186, 1),
              ("setup", 0.0186, 0.0186, 0), ("setup", 0.0186, 0.5, 0), ("setup", 0.5, 0.0186, 0),
              ("pulse", 0.0186, 0.0186, 0), ("pulse", 0.5, 0.5, 1)]
    found = bithold.liberty_needs(CASES / "bithold_hold.lib", TABLE, points)
    assert found == pytest.approx([-0.011, -0.012, -0.021, -0.031, -0.032, -0.041,
                                   0.051, 0.052, 0.061, 0.071, 0.072, 0.081, 0.091, 0.593])


@pytest.mark.parametrize("point, refused", [
    (("hold", 1.0, 2.0, 0), False),      # BL at its 1.0 ns and WL at its 2.0 ns
    (("hold", 1.01, 0.0186, 0), True),
    (("setup", 0.0186, 2.01, 1), True),
    (("pulse", 0.0186, 2.01, 1), True),
])
def test_edge_past_its_pins_max_transition_is_refused(point, refused):
    found = bithold.liberty_needs(CASES / "bithold_hold.lib", TABLE, [point])[0]
    assert (found is None) is refused


def test_pin_without_max_transition_takes_the_library_default(tmp_path):
    path = tmp_path / "default.lib"
    path.write_text((CASES / "bithold_hold.lib").read_text().replace("      max_transition : 1.0;\n", ""))
    found = bithold.liberty_needs(path, TABLE, [("hold", 2.5, 0.0186, 0), ("hold", 2.51, 0.0186, 0)])
    assert found[0] is not None and found[1] is None
    path.write_text(path.read_text().replace("  default_max_transition : 2.5;\n", ""))
    with pytest.raises(HoldError, match="no max_transition"):
        bithold.liberty_needs(path, TABLE, [("hold", 0.0186, 0.0186, 0)])


def test_liberty_need_past_the_tables_carries_their_line_on():
    # as a timer reads it: one more index step past 0.5 ns adds one more step of the table
    past = 0.5 + (0.5 - 0.0186)
    found = bithold.liberty_needs(CASES / "bithold_hold.lib", TABLE, [("hold", 0.0186, past, 0),
                                                                     ("setup", past, 0.0186, 1)])
    assert found == pytest.approx([-0.013, 0.071])


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(libparse.LibertyError):
        bithold.liberty_needs(tmp_path / "none.lib", TABLE, [("hold", 0.0186, 0.0186, 0)])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "bithold_hold.lib").read_text()[:900])
    with pytest.raises(libparse.LibertyError):
        bithold.liberty_needs(garbled, TABLE, [("hold", 0.0186, 0.0186, 0)])


@pytest.mark.parametrize("check, timing_type", [("hold", "hold_falling"), ("setup", "setup_falling"),
                                               ("pulse", "min_pulse_width")])
def test_liberty_without_the_check_fails(tmp_path, check, timing_type):
    text = (CASES / "bithold_hold.lib").read_text().replace(timing_type, "removal_falling")
    path = tmp_path / "no_check.lib"
    path.write_text(text)
    with pytest.raises(libparse.LibertyError):
        bithold.liberty_needs(path, TABLE, [(check, 0.0186, 0.0186, 0)])


# --- results -------------------------------------------------------------------

def test_need_that_passes_across_the_whole_search_is_undecided():
    lines = [f"RESULT 0 0 {-sequential.NO_PASS:g} 12", "RESULT 0 1 -0.05 12"]
    with pytest.raises(CharError, match="undecided"):
        bithold.parse_needs(lines, 2, "case")


@pytest.mark.parametrize("lines", [
    ["RESULT 0 0 -0.05 12"],
    ["RESULT 0 0 -0.05 12", "RESULT 0 1 x 12"],
    ["RESULT 0 0 -0.05 12", f"RESULT 0 1 {1e9:g} 12"],
    ["RESULT 0 0 -0.05 12", "POINT 0 1 -0.05 12"],
])
def test_garbled_or_missing_needs_fail(lines):
    with pytest.raises(CharError):
        bithold.parse_needs(lines, 2, "case")


# --- wiring ----------------------------------------------------------------------

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def stand_in(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(CASES / "latch_delayed.spice", folder / "bf_cfgbit.spice")
    shutil.copy(CASES / "bithold_inverter.spice", folder / "bf_inv_1.spice")
    return folder


def wired(**changes):
    table = bithold.load_cases()
    table.update(TABLE, static={"RWL": 0}, corners=["tt"],
                 drivers=[{"cell": "bf_inv_1", "input": "RWL", "output": "RWLB"}])
    table.update(changes)
    return table


def test_deck_drives_each_input_once(tmp_path):
    folder = stand_in(tmp_path)
    netlists = {name: folder / f"{name}.spice" for name in ("bf_cfgbit", "bf_inv_1")}
    deck = bithold.search_deck(wired(), CORNER, [("hold", 0.0186, 0.0186, 0)], netlists)
    assert "XD0 side_RWL drive_RWLB vdd vss bf_inv_1" in deck
    assert "XD1" not in deck
    assert "X1 enable data side_RWL drive_RWLB rbl out qb vdd vss bf_cfgbit" in deck
    assert "bar_RWLB" not in deck


@pytest.mark.parametrize("changes, message", [
    ({"drivers": [{"cell": "bf_inv_1", "input": "WL", "output": "WLX"}]}, "not a port"),
    ({"static": {}}, "not driven"),
    ({"drivers": []}, "neither static nor driven"),
])
def test_miswired_deck_fails(tmp_path, changes, message):
    folder = stand_in(tmp_path)
    netlists = {name: folder / f"{name}.spice" for name in ("bf_cfgbit", "bf_inv_1")}
    with pytest.raises(HoldError, match=message):
        bithold.search_deck(wired(**changes), CORNER, [("hold", 0.0186, 0.0186, 0)], netlists)


# --- whole check on a stand-in --------------------------------------------------
# The stand-in latch needs 0.1 ns of setup and -0.1 ns of hold at every slew. A
# Liberty that states 0.11 ns and -0.09 ns passes, and one 30 ps optimistic in
# either fails.

STAND_IN_CASES = HEAD + 'corners = ["tt"]\nstatic = { RWL = 0 }\n' + \
    'drivers = [{ cell = "bf_inv_1", input = "RWL", output = "RWLB" }]\n' + \
    '[[edges]]\nchecks = ["setup", "hold"]\ndata_ns = [0.0186]\nenable_ns = [0.0186]\n'


def run_check(tmp_path, hold_ns, setup_ns=0.11, pending_text="", remove=None, cases_text=STAND_IN_CASES,
              line_ps=100):
    extracted = stand_in(tmp_path)
    if line_ps != 100:
        netlist = extracted / "bf_cfgbit.spice"
        netlist.write_text(netlist.read_text().replace("len=1", f"len={line_ps / 100:g}"))
    corner = decks.load_corners()["tt"]
    libs = tmp_path / "lib"
    libs.mkdir()
    text = (CASES / "bithold_hold.lib").read_text()
    for old in ("-0.011, -0.012", "-0.021, -0.022", "-0.031, -0.032", "-0.041, -0.042"):
        text = text.replace(old, f"{hold_ns:g}, {hold_ns:g}")
    for old in ("0.051, 0.052", "0.061, 0.062", "0.071, 0.072", "0.081, 0.082"):
        text = text.replace(old, f"{setup_ns:g}, {setup_ns:g}")
    (libs / f"{library_name(corner)}.lib").write_text(text)
    cases = tmp_path / "cases.toml"
    cases.write_text(cases_text)
    if remove:
        (extracted / remove).unlink()
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return bithold.main(["--lib", str(libs), "--extracted", str(extracted), "--work", str(tmp_path / "work"),
                         "--cases", str(cases), "--pending", str(pending)])


def test_stand_in_passes_a_true_liberty(tmp_path, capsys):
    run_check(tmp_path, -0.09)
    report = capsys.readouterr().out
    assert "4 passed, 0 refused past max_transition, 0 failed" in report
    needs = {line.split()[0]: float(line.split()[3]) for line in report.splitlines() if line.startswith("tt/")}
    assert [needs[key] for key in sorted(needs) if "/hold/" in key] == pytest.approx([-100.0, -100.0], abs=1.5)
    assert [needs[key] for key in sorted(needs) if "/setup/" in key] == pytest.approx([100.0, 100.0], abs=1.5)


@pytest.mark.parametrize("hold_ns, setup_ns", [(-0.13, 0.11), (-0.09, 0.07)])
def test_stand_in_fails_an_optimistic_liberty(tmp_path, hold_ns, setup_ns):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, hold_ns, setup_ns)
    assert stop.value.code == 1


def test_edge_past_max_transition_is_refused(tmp_path, capsys):
    # BL of the test Liberty takes at most 1.0 ns
    cases = STAND_IN_CASES.replace('checks = ["setup", "hold"]\ndata_ns = [0.0186]', 'checks = ["hold"]\ndata_ns = [0.0186, 1.2]')
    run_check(tmp_path, -0.09, cases_text=cases)
    report = capsys.readouterr().out
    assert "2 passed, 2 refused past max_transition, 0 failed" in report
    assert report.count("refused, past max_transition") == 2


def test_every_case_refused_fails_to_run(tmp_path):
    cases = STAND_IN_CASES.replace('checks = ["setup", "hold"]\ndata_ns = [0.0186]', 'checks = ["hold"]\ndata_ns = [1.2]')
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.09, cases_text=cases)
    assert "no judged result" in str(stop.value.code)


def test_listed_miss_does_not_fail(tmp_path, capsys):
    rows = "project:bithold:tt/hold/18.6ps/18.6ps/zero reason\nproject:bithold:tt/hold/18.6ps/18.6ps/one reason\n"
    run_check(tmp_path, -0.13, pending_text=rows)
    assert "2 failed, 2 of them listed" in capsys.readouterr().out


def test_stale_row_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.09, pending_text="project:bithold:tt/hold/18.6ps/18.6ps/zero reason\n")
    assert stop.value.code == 1


@pytest.mark.parametrize("remove", ["bf_cfgbit.spice", "bf_inv_1.spice"])
def test_missing_netlist_fails(tmp_path, remove):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.09, remove=remove)
    assert "failed to run" in str(stop.value.code)


# A stand-in with a 500 ps line needs -0.5 ns of hold, past the first window.
# Behind a 1.0 ns data edge the search moves its window on and finds it; behind
# the fastest edges it may move only by their ramps, so the need is undecided
# and the check fails to run.

SLOW_BL = STAND_IN_CASES.replace('checks = ["setup", "hold"]\ndata_ns = [0.0186]', 'checks = ["hold"]\ndata_ns = [1.0]')


def test_search_moves_on_behind_a_slow_edge(tmp_path, capsys):
    run_check(tmp_path, -0.49, cases_text=SLOW_BL, line_ps=500)
    report = capsys.readouterr().out
    needs = [float(line.split()[3]) for line in report.splitlines() if line.startswith("tt/")]
    assert needs == pytest.approx([-500.0, -500.0], abs=2.5)


def test_need_past_the_search_fails_to_run(tmp_path):
    fast = SLOW_BL.replace("data_ns = [1.0]", "data_ns = [0.0186]")
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.49, cases_text=fast, line_ps=500)
    assert "undecided" in str(stop.value.code)


# --- second simulation on the extracted bit -----------------------------------------
# A plain transient at the tt point of the fastest edges writes a 0, closes WL
# and raises BL a few ps after and before the need that the search found. The
# bit must keep its 0 in the first and lose it in the second.

MARGIN_PS = 4.0


def direct(folder, table, corner, offset_ns):
    ramp = 0.0186 / 0.6
    close, stop = 1.0, 2.5
    netlists = {name: (EXTRACTED / f"{name}.spice").resolve()
                for name in [table["cell"]] + [driver["cell"] for driver in table["drivers"]]}
    ports = decks.subckt_ports(netlists[table["cell"]], table["cell"])
    nodes = {"WL": "wl", "BL": "bl", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    lines = [f"* direct hold trial {offset_ns:g} ns", f".lib cornerMOSlv.lib mos_{corner['process']}",
             *(f".include {path}" for path in sorted(set(netlists.values()))),
             f".temp {corner['temp']}", f"VDD vdd 0 {corner['vdd']}", "VSS vss 0 0",
             f"VWL wl 0 PWL(0 {corner['vdd']} {close - ramp / 2}n {corner['vdd']} {close + ramp / 2}n 0)",
             f"VBL bl 0 PWL(0 0 {close + offset_ns - ramp / 2}n 0 {close + offset_ns + ramp / 2}n {corner['vdd']})"]
    for name, level in table["static"].items():
        lines.append(f"V{name} {name.lower()} 0 {corner['vdd'] if level else 0}")
        nodes[name] = name.lower()
    for number, driver in enumerate(table["drivers"]):
        nodes[driver["output"]] = driver["output"].lower()
        lines.append(f"XD{number} {nodes[driver['input']]} {nodes[driver['output']]} vdd vss {driver['cell']}")
    lines += [f"X1 {' '.join(nodes.get(port, port.lower()) for port in ports)} {table['cell']}",
              ".control", "set num_threads=1", f"tran 1p {stop}n", f"meas tran q_end find v(q) at={stop - 0.01}n",
              'echo "Q $&q_end" > points.txt', ".endc", ".end"]
    result = decks.run_deck(folder, "\n".join(lines) + "\n")
    return float(result[0].split()[1])


def test_need_agrees_with_a_direct_transient(tmp_path):
    table = bithold.load_cases()
    corner = decks.load_corners()["tt"]
    netlists = {name: (EXTRACTED / f"{name}.spice").resolve()
                for name in [table["cell"]] + [driver["cell"] for driver in table.get("drivers", [])]}
    deck = bithold.search_deck(table, corner, [("hold", 0.0186, 0.0186, 0)], netlists)
    need = bithold.parse_needs(decks.run_deck(tmp_path / "search", deck), 1, "search")[0]
    kept = direct(tmp_path / "late", table, corner, need + MARGIN_PS / 1000)
    lost = direct(tmp_path / "early", table, corner, need - MARGIN_PS / 1000)
    assert kept < 0.1 * corner["vdd"]
    assert lost > 0.9 * corner["vdd"]
