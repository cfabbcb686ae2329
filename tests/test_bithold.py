# ----------------------------------------------------------------------------
# test_bithold.py  bit-line hold check tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from char import bithold, decks, libparse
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
    return Result(Case(corner, 0.0186, value), liberty_ps, need_ps)


def test_worst_is_the_least_margin_in_either_order():
    tight = result("tt", 0, -46.0, -44.0)
    loose = result("ss", 1, -46.0, -60.0)
    assert bithold.worst([tight, loose]) is tight
    assert bithold.worst([loose, tight]) is tight


def test_worst_of_nothing_fails():
    with pytest.raises(HoldError):
        bithold.worst([])


def test_listed_and_stale_rows():
    miss = result("tt", 0, -46.0, -20.0)
    other = result("ss", 0, -73.0, -30.0)
    passing = result("tt", 1, -34.0, -35.0)
    known = {item.case.key for item in (miss, other, passing)} | {"tt/500ps/zero"}
    listed = {miss.case.key: "reason", passing.case.key: "reason", "tt/500ps/zero": "reason", "xx/1ps/zero": "r"}
    unlisted, covered, stale = bithold.sort_results([miss, other, passing], listed, known)
    assert unlisted == [other]
    assert covered == [miss]
    assert stale == sorted([passing.case.key, "tt/500ps/zero", "xx/1ps/zero"])


def test_keys_name_corner_edge_and_value():
    assert Case("ss", 0.5, 1).key == "ss/500ps/one"
    assert Case("tt", 0.0186, 0).key == "tt/18.6ps/zero"


# --- case table ----------------------------------------------------------------

def test_case_table_of_the_project_reads():
    table = bithold.load_cases()
    assert len(bithold.cases(table)) == 2 * len(table["enable_ns"]) * len(table["corners"])


@pytest.mark.parametrize("text", [
    "cell = \"bf_cfgbit\"\nenable = \"WL\"\n",
    "this is not toml = = 1\n",
    "cell = \"bf_cfgbit\"\nenable = \"WL\"\ndata = \"BL\"\noutput = \"Q\"\ncorners = [\"tt\"]\n"
    "data_ns = 0.0186\nenable_ns = []\n",
    "cell = \"bf_cfgbit\"\nenable = \"WL\"\ndata = \"BL\"\noutput = \"Q\"\ncorners = [\"tt\"]\n"
    "data_ns = -1\nenable_ns = [0.0186]\n",
    "cell = \"bf_cfgbit\"\nenable = \"WL\"\ndata = \"BL\"\noutput = \"Q\"\ncorners = []\n"
    "data_ns = 0.0186\nenable_ns = [0.0186]\n",
    "cell = \"bf_cfgbit\"\nenable = \"WL\"\ndata = \"BL\"\noutput = \"Q\"\ncorners = [\"tt\"]\n"
    "data_ns = 0.0186\nenable_ns = [0.0186]\ndrivers = [{ cell = \"bf_inv_1\", input = \"WL\" }]\n",
])
def test_garbled_case_table_fails(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(HoldError):
        bithold.load_cases(path)


def test_missing_case_table_fails(tmp_path):
    with pytest.raises(HoldError):
        bithold.load_cases(tmp_path / "none.toml")


# --- Liberty -------------------------------------------------------------------
# The case tables differ in every entry, so a swapped edge or axis picks a
# wrong number.

TABLE = {"cell": "bf_cfgbit", "enable": "WL", "data": "BL", "data_ns": 0.0186}


def test_liberty_hold_by_value_and_enable_slew():
    points = [(0.0186, 0), (0.5, 0), (0.0186, 1), (0.5, 1)]
    found = bithold.liberty_holds(CASES / "bithold_hold.lib", TABLE, points)
    assert found == pytest.approx([-0.011, -0.012, -0.031, -0.032])


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(libparse.LibertyError):
        bithold.liberty_holds(tmp_path / "none.lib", TABLE, [(0.0186, 0)])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "bithold_hold.lib").read_text()[:900])
    with pytest.raises(libparse.LibertyError):
        bithold.liberty_holds(garbled, TABLE, [(0.0186, 0)])


def test_liberty_without_hold_fails(tmp_path):
    text = (CASES / "bithold_hold.lib").read_text().replace("hold_falling", "removal_falling")
    path = tmp_path / "no_hold.lib"
    path.write_text(text)
    with pytest.raises(libparse.LibertyError):
        bithold.liberty_holds(path, TABLE, [(0.0186, 0)])


# --- results -------------------------------------------------------------------

def test_need_at_the_window_floor_is_undecided():
    lines = [f"RESULT 0 0 {bithold.WINDOW_NS[0]:g} 12", "RESULT 0 1 -0.05 12"]
    with pytest.raises(HoldError, match="undecided"):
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
    table.update(TABLE, static={"RWL": 0}, enable_ns=[0.0186], corners=["tt"],
                 drivers=[{"cell": "bf_inv_1", "input": "RWL", "output": "RWLB"}])
    table.update(changes)
    return table


def test_deck_drives_each_input_once(tmp_path):
    folder = stand_in(tmp_path)
    netlists = {name: folder / f"{name}.spice" for name in ("bf_cfgbit", "bf_inv_1")}
    deck = bithold.hold_deck(wired(), CORNER, [(0.0186, 0)], netlists)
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
        bithold.hold_deck(wired(**changes), CORNER, [(0.0186, 0)], netlists)


# --- whole check on a stand-in --------------------------------------------------
# The stand-in latch needs -0.1 ns of hold at every slew. A Liberty that states
# -0.09 ns passes, and one that states -0.13 ns, 30 ps optimistic, fails.

def run_check(tmp_path, hold_ns, pending_text="", remove=None):
    extracted = stand_in(tmp_path)
    corner = decks.load_corners()["tt"]
    libs = tmp_path / "lib"
    libs.mkdir()
    text = (CASES / "bithold_hold.lib").read_text()
    for old in ("-0.011, -0.012", "-0.031, -0.032"):
        text = text.replace(old, f"{hold_ns:g}, {hold_ns:g}")
    (libs / f"{library_name(corner)}.lib").write_text(text)
    cases = tmp_path / "cases.toml"
    table = (ROOT / "char" / "bithold.toml").read_text()
    table = table.replace('corners = ["tt", "ss"]', 'corners = ["tt"]').replace(
        "enable_ns = [0.0186, 0.5]", "enable_ns = [0.0186]")
    cases.write_text(table)
    if remove:
        (extracted / remove).unlink()
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return bithold.main(["--lib", str(libs), "--extracted", str(extracted), "--work", str(tmp_path / "work"),
                         "--cases", str(cases), "--pending", str(pending)])


def test_stand_in_passes_a_true_liberty(tmp_path, capsys):
    run_check(tmp_path, -0.09)
    report = capsys.readouterr().out
    assert "2 passed, 0 failed" in report
    needs = [float(line.split()[3]) for line in report.splitlines() if line.startswith("tt/")]
    assert needs == pytest.approx([-100.0, -100.0], abs=1.5)


def test_stand_in_fails_an_optimistic_liberty(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.13)
    assert stop.value.code == 1


def test_listed_miss_does_not_fail(tmp_path, capsys):
    rows = "project:bithold:tt/18.6ps/zero reason\nproject:bithold:tt/18.6ps/one reason\n"
    run_check(tmp_path, -0.13, rows)
    assert "2 failed, 2 of them listed" in capsys.readouterr().out


def test_stale_row_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.09, "project:bithold:tt/18.6ps/zero reason\n")
    assert stop.value.code == 1


@pytest.mark.parametrize("remove", ["bf_cfgbit.spice", "bf_inv_1.spice"])
def test_missing_netlist_fails(tmp_path, remove):
    with pytest.raises(SystemExit) as stop:
        run_check(tmp_path, -0.09, remove=remove)
    assert "failed to run" in str(stop.value.code)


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
    deck = bithold.hold_deck(table, corner, [(0.0186, 0)], netlists)
    need = bithold.parse_needs(decks.run_deck(tmp_path / "search", deck), 1, "search")[0]
    kept = direct(tmp_path / "late", table, corner, need + MARGIN_PS / 1000)
    lost = direct(tmp_path / "early", table, corner, need - MARGIN_PS / 1000)
    assert kept < 0.1 * corner["vdd"]
    assert lost > 0.9 * corner["vdd"]
