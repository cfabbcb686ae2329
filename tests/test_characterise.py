# ----------------------------------------------------------------------------
# test_characterise.py  characteriser parsing and set-up tests
# ----------------------------------------------------------------------------

import ast
import json
import shutil
from pathlib import Path

import pytest

from char import characterise, decks
from char.decks import CharError

CASES = Path(__file__).with_name("cases")
NETLIST = CASES / "char_cells.spice"

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
SINGLE = {"slew_ns": [0.05], "load_pf": [0.006]}
DOUBLE = {"slew_ns": [0.05, 0.2], "load_pf": [0.006, 0.012]}
NEGATIVE = {"pin": "A", "output": "Y", "sense": "negative_unate"}
POSITIVE = {"pin": "A", "output": "Z", "sense": "positive_unate"}

# order of the measures after POINT i j first_window second_window
FIELDS = ("d_rise", "d_fall", "s_rise", "s_fall", "q_rise", "q_fall",
          "i_rise", "i_fall", "v_rise", "v_fall")


def point(i, j, first_window, second_window, **changes):
    values = {
        "d_rise": 30e-12, "d_fall": 25e-12, "s_rise": 40e-12, "s_fall": 35e-12,
        "q_rise": -1.0e-14, "q_fall": -4.0e-15, "i_rise": -2e-7, "i_fall": -5e-7,
        "v_rise": 1.2, "v_fall": 0.0,
    }
    values.update(changes)
    return " ".join(["POINT", str(i), str(j), repr(first_window), repr(second_window)]
                    + [repr(values[name]) for name in FIELDS])


# the falling output comes first on an inverting arc
def windows(arc):
    return (1.0, 1.5) if arc["sense"] == "negative_unate" else (1.5, 1.0)


def parse(lines, arc=NEGATIVE, index=SINGLE):
    return decks.parse_points(lines, CORNER, arc, index, "case")


# --- arc points --------------------------------------------------------------
# Energies worked out on paper at vdd 1.2 V and a 6 fF load.
# Rising output, 1.5 ns window, q -1.0e-14 C, leakage -0.2 uA:
#   supplied 12 fJ, leakage 0.2e-6 * 1.2 * 1.5e-9 = 0.36 fJ,
#   load 6e-15 * 1.44 = 8.64 fJ, so rise_power = 3.0 fJ = 0.003 pJ.
# Falling output, 1.0 ns window, q -4.0e-15 C, leakage -0.5 uA:
#   supplied 4.8 fJ, leakage 0.5e-6 * 1.2 * 1.0e-9 = 0.6 fJ,
#   no load term, so fall_power = 4.2 fJ = 0.0042 pJ.
# Swapping the windows gives 3.12 fJ on the rise, swapping the leakage
# currents gives 2.46 fJ, and a load term on the fall makes it negative.

@pytest.mark.parametrize("arc", [NEGATIVE, POSITIVE], ids=["negative", "positive"])
def test_single_point_tables(arc):
    tables = parse([point(0, 0, *windows(arc))], arc)

    assert tables["cell_rise"] == [[pytest.approx(0.030)]]
    assert tables["cell_fall"] == [[pytest.approx(0.025)]]
    assert tables["rise_transition"] == [[pytest.approx(0.040)]]
    assert tables["fall_transition"] == [[pytest.approx(0.035)]]
    assert tables["rise_power"] == [[pytest.approx(0.0030)]]
    assert tables["fall_power"] == [[pytest.approx(0.0042)]]


# Leakage left at zero, so rise_power is 24 fJ less C * 1.44 V2:
# 24 - 8.64 = 15.36 fJ at 6 fF and 24 - 17.28 = 6.72 fJ at 12 fF.
# fall_power is 5e-15 * 1.2 = 6 fJ at either load.
def test_double_point_tables():
    lines = [point(i, j, 1.0, 1.5, d_rise=(20 + 10 * i + 2 * j) * 1e-12,
                   q_rise=-2e-14, q_fall=-5e-15, i_rise=0.0, i_fall=0.0)
             for i in range(2) for j in range(2)]
    tables = parse(lines, NEGATIVE, DOUBLE)

    assert tables["cell_rise"] == [[pytest.approx(0.020), pytest.approx(0.022)],
                                   [pytest.approx(0.030), pytest.approx(0.032)]]
    assert tables["rise_power"] == [[pytest.approx(0.01536), pytest.approx(0.00672)],
                                    [pytest.approx(0.01536), pytest.approx(0.00672)]]
    assert tables["fall_power"] == [[pytest.approx(0.006)] * 2] * 2


# --- settling ----------------------------------------------------------------
# The band is 2 % of 1.2 V: below 0.024 V or above 1.176 V.

SETTLING = [
    # arc, field, value, edge named in the error (None passes)
    (NEGATIVE, "v_fall", 0.0245, "first"),
    (NEGATIVE, "v_fall", 0.0235, None),
    (NEGATIVE, "v_rise", 1.1755, "second"),
    (NEGATIVE, "v_rise", 1.1765, None),
    (POSITIVE, "v_rise", 1.1755, "first"),
    (POSITIVE, "v_rise", 1.1765, None),
    (POSITIVE, "v_fall", 0.0245, "second"),
    (POSITIVE, "v_fall", 0.0235, None),
]


@pytest.mark.parametrize("arc, field, value, edge", SETTLING,
                         ids=[f"{row[0]['sense'][:3]}-{row[1]}-{row[2]}" for row in SETTLING])
def test_settle_band(arc, field, value, edge):
    lines = [point(0, 0, *windows(arc), **{field: value})]
    if edge is None:
        parse(lines, arc)
        return
    with pytest.raises(CharError, match=f"not settled after the {edge} edge"):
        parse(lines, arc)


@pytest.mark.parametrize("field", ["s_rise", "s_fall"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_non_positive_slew_fails(field, value):
    name = {"s_rise": "rise_transition", "s_fall": "fall_transition"}[field]
    with pytest.raises(CharError, match=name):
        parse([point(0, 0, 1.0, 1.5, **{field: value})])


# a slow input edge can move the output before the input reaches 50 %
@pytest.mark.parametrize("field, name", [("d_rise", "cell_rise"), ("d_fall", "cell_fall")])
def test_negative_delay_kept(field, name):
    tables = parse([point(0, 0, 1.0, 1.5, **{field: -1e-12})])
    assert tables[name][0][0] == pytest.approx(-0.001)


@pytest.mark.parametrize("field", ["d_rise", "s_fall"])
def test_delay_not_a_number_fails(field):
    with pytest.raises(CharError):
        parse([point(0, 0, 1.0, 1.5, **{field: float("nan")})])


# --- malformed output --------------------------------------------------------

GOOD = point(0, 0, 1.0, 1.5)

MALFORMED = {
    "missing field": GOOD.rsplit(" ", 1)[0],
    "extra field":   GOOD + " 0.0",
    "not a number":  GOOD.replace(repr(25e-12), "failed"),
    "wrong keyword": GOOD.replace("POINT", "PIONT"),
    "empty line":    "",
}


@pytest.mark.parametrize("line", MALFORMED.values(), ids=MALFORMED.keys())
def test_malformed_line_fails(line):
    assert line != GOOD
    with pytest.raises(CharError):
        parse([line])


# a negative index would otherwise fill a point counted from the far end
@pytest.mark.parametrize("i, j", [("x", "0"), ("2", "0"), ("0", "2"), ("-1", "-1")])
def test_point_index_outside_table_fails(i, j):
    lines = [point(0, 0, 1.0, 1.5), point(0, 1, 1.0, 1.5), point(1, 0, 1.0, 1.5)]
    lines.append(GOOD.replace("POINT 0 0", f"POINT {i} {j}"))
    with pytest.raises(CharError):
        parse(lines, NEGATIVE, DOUBLE)


@pytest.mark.parametrize("count", [0, 3])
def test_incomplete_table_fails(count):
    lines = [point(i, j, 1.0, 1.5) for i in range(2) for j in range(2)][:count]
    with pytest.raises(CharError, match="incomplete"):
        parse(lines, NEGATIVE, DOUBLE)


# --- leakage -----------------------------------------------------------------

NAND2 = {"inputs": ["A", "B"], "function": {"Y": "!(A&B)"},
         "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate"},
                  {"pin": "B", "output": "Y", "sense": "negative_unate"}]}

LEAKAGE = ["LEAK 00 -3e-11", "LEAK 01 -4e-11", "LEAK 10 -5e-11", "LEAK 11 -2.5e-11"]


@pytest.fixture
def simulated(monkeypatch):
    """Replaces run_deck with one that returns the given lines and keeps the decks."""
    written = []

    def install(lines):
        def run(folder, deck):
            written.append(deck)
            return list(lines)
        monkeypatch.setattr(characterise, "run_deck", run)
        return written
    return install


def leakage(entry=NAND2, cell="bf_nand2"):
    return characterise.job_leakage((cell, entry, CORNER, NETLIST, "work"))


def test_leakage_states(simulated):
    written = simulated(LEAKAGE)
    kind, cell, corner, key, states = leakage()

    # -i * 1.2 V in pW
    assert (kind, cell, corner, key) == ("leakage", "bf_nand2", "tt", None)
    assert states == {"00": pytest.approx(36.0), "01": pytest.approx(48.0),
                      "10": pytest.approx(60.0), "11": pytest.approx(30.0)}
    assert written[0].count("\nop\n") == 4


def test_leakage_without_inputs(simulated):
    simulated(["LEAK - -1e-11"])
    entry = {"kind": "tap"}
    assert leakage(entry)[4] == {"-": pytest.approx(12.0)}


GARBLED_LEAKAGE = {
    "missing value": LEAKAGE[:3] + ["LEAK 11"],
    "not a number":  LEAKAGE[:3] + ["LEAK 11 failed"],
    "extra field":   LEAKAGE[:3] + ["LEAK 11 -2.5e-11 0"],
    "wrong keyword": LEAKAGE[:3] + ["LEAKAGE 11 -2.5e-11"],
    "blank line":    LEAKAGE + [""],
    "missing state": LEAKAGE[:3],
    "repeat state":  LEAKAGE[:3] + ["LEAK 10 -5e-11"],
    "extra state":   LEAKAGE + ["LEAK 111 -1e-11"],
    "no lines":      [],
}


@pytest.mark.parametrize("lines", GARBLED_LEAKAGE.values(), ids=GARBLED_LEAKAGE.keys())
def test_garbled_leakage_fails(simulated, lines):
    simulated(lines)
    with pytest.raises(CharError):
        leakage()


def test_unknown_leakage_state_fails(simulated):
    simulated(LEAKAGE[:3] + ["LEAK 1x -2.5e-11"])
    with pytest.raises(CharError):
        leakage()


# --- pin capacitance ---------------------------------------------------------

SETTING = {"slew_ns": 0.05, "load_pf": 0.006}


def capacitance(pin="A"):
    return characterise.job_capacitance(("bf_nand2", NAND2, CORNER, pin, NETLIST, "work", SETTING))


# |q| / 1.2 V in pF: 3.9 fC gives 3.25 fF and 3.6 fC gives 3.0 fF
def test_capacitance(simulated):
    simulated(["CAP 3.9e-15 -3.6e-15"])
    kind, cell, corner, pin, value = capacitance()

    assert (kind, cell, corner, pin) == ("capacitance", "bf_nand2", "tt", "A")
    assert value == {"rise": pytest.approx(0.00325), "fall": pytest.approx(0.0030)}


GARBLED_CAPACITANCE = {
    "no lines":      [],
    "two lines":     ["CAP 3.9e-15 -3.6e-15"] * 2,
    "missing value": ["CAP 3.9e-15"],
    "extra field":   ["CAP 3.9e-15 -3.6e-15 0"],
    "not a number":  ["CAP 3.9e-15 failed"],
    "wrong keyword": ["LEAK 3.9e-15 -3.6e-15"],
}


@pytest.mark.parametrize("lines", GARBLED_CAPACITANCE.values(), ids=GARBLED_CAPACITANCE.keys())
def test_garbled_capacitance_fails(simulated, lines):
    simulated(lines)
    with pytest.raises(CharError):
        capacitance()


def test_blank_capacitance_line_fails(simulated):
    simulated([""])
    with pytest.raises(CharError):
        capacitance()


# --- complement inputs -------------------------------------------------------

CFGBIT_PORTS = ["WL", "BL", "RWL", "RWLB", "RBL", "Q", "QB", "VDD", "VSS"]


def test_complement_follows_a_driven_partner():
    nodes = {"WL": "in", "RWL": "side_RWL", "VDD": "vdd", "VSS": "vss"}
    text = decks.instance("bf_cfgbit", CFGBIT_PORTS, nodes)
    assert text.split("\n") == ["BRWLB bar_RWLB 0 V=v(vdd)-v(side_RWL)",
                                "X1 in bl side_RWL bar_RWLB rbl q qb vdd vss bf_cfgbit"]


def test_partner_follows_a_driven_complement():
    text = decks.instance("bf_cfgbit", CFGBIT_PORTS, {"RWLB": "in"})
    assert "BRWL bar_RWL 0 V=v(vdd)-v(in)" in text.split("\n")


def test_complement_set_on_its_own_is_left_alone():
    text = decks.instance("bf_cfgbit", CFGBIT_PORTS, {"WL": "in", "RWL": "side_RWL", "RWLB": "side_RWLB"})
    assert "BRWLB" not in text
    assert "X1 in bl side_RWL side_RWLB " in text


def test_cell_without_complements_has_no_sources():
    text = decks.instance("bf_inv_1", ["A", "Y", "VDD", "VSS"], {"A": "in"})
    assert text == "X1 in y vdd vss bf_inv_1"


def test_bit_line_capacitance_taken_with_the_word_line_low(simulated):
    written = simulated(["CAP 1e-15 -1e-15"])
    entry = decks.load_table()["bf_cfgbit"]
    netlist = "cells/bf_cfgbit.spice"
    characterise.job_capacitance(("bf_cfgbit", entry, CORNER, "BL", netlist, "work", SETTING))
    lines = written[0].split("\n")
    assert "VWL side_WL 0 0" in lines
    assert "BRWLB bar_RWLB 0 V=v(vdd)-v(side_RWL)" in lines
    assert not any(line.startswith("VRWLB") for line in lines)


def test_leakage_states_of_the_independent_inputs(simulated):
    states = [f"LEAK {a}{b}{c} -1e-11" for a in "01" for b in "01" for c in "01"]
    written = simulated(states)
    entry = decks.load_table()["bf_cfgbit"]
    result = characterise.job_leakage(("bf_cfgbit", entry, CORNER, "cells/bf_cfgbit.spice", "work"))
    assert sorted(result[4]) == sorted(line.split()[1] for line in states)
    assert "BRWLB bar_RWLB 0 V=v(vdd)-v(in_RWL)" in written[0].split("\n")


# --- inputs ------------------------------------------------------------------

def test_committed_corners():
    corners = decks.load_corners()
    assert sorted(corners) == ["ss", "tt"]
    assert corners["tt"]["vdd"] == 1.2


def test_limits_without_corner_fail(tmp_path):
    with pytest.raises(CharError, match="names no corner"):
        decks.load_corners(CASES / "char_limits.toml")

    empty = tmp_path / "limits.toml"
    empty.write_text("corner = []\n")
    with pytest.raises(CharError, match="names no corner"):
        decks.load_corners(empty)


def test_subckt_ports():
    assert decks.subckt_ports(NETLIST, "bf_nand2") == ["A", "B", "Y", "VDD", "VSS"]


# the case holds bf_inv_10, which must not stand in for bf_inv_1
def test_subckt_missing_fails():
    with pytest.raises(CharError, match="holds no subcircuit bf_inv_1"):
        decks.subckt_ports(NETLIST, "bf_inv_1")


def test_spice_init_found(fake_pdk, tmp_path, monkeypatch):
    kit = fake_pdk("ihp-sg13g2", {"libs.tech/ngspice/.spiceinit": "* case\n"})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert decks.spice_init() == kit / "libs.tech" / "ngspice" / ".spiceinit"


def test_spice_init_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        decks.spice_init()


def test_spice_init_without_kit_fails(fake_pdk, tmp_path, monkeypatch):
    fake_pdk("nokit", {"libs.tech/ngspice/.spiceinit": "* case\n"})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match="not found"):
        decks.spice_init()


# --- runs --------------------------------------------------------------------
# A resistor deck on a kit with an empty .spiceinit keeps these runs short.

RESISTOR = """\
* run_deck case
R1 a 0 1k
V1 a 0 1
{element}
.control
op
echo "POINT $&i(V1)" >> points.txt
.endc
.end
"""


@pytest.fixture
def empty_kit(fake_pdk, tmp_path, monkeypatch):
    fake_pdk("ihp-sg13g2", {"libs.tech/ngspice/.spiceinit": "* case\n"})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_run_deck_returns_points(empty_kit, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "points.txt").write_text("STALE\n")

    lines = decks.run_deck(folder, RESISTOR.format(element=""))
    assert [line.split()[0] for line in lines] == ["POINT"]
    assert float(lines[0].split()[1]) == pytest.approx(-1e-3)


def test_run_deck_error_fails(empty_kit, tmp_path):
    with pytest.raises(CharError, match="ngspice failed"):
        decks.run_deck(tmp_path / "run", RESISTOR.format(element="X1 a b no_such_cell"))


def test_run_deck_without_points_fails(empty_kit, tmp_path):
    deck = RESISTOR.format(element="").replace(">> points.txt", "")
    with pytest.raises(CharError, match="wrote no points"):
        decks.run_deck(tmp_path / "run", deck)


# --- job list ----------------------------------------------------------------

def test_jobs(tmp_path):
    table = decks.load_table()
    for cell in ("bf_inv_1", "bf_tap"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} VDD VSS\n.ends\n")

    found = list(characterise.jobs(table, {"tt": CORNER}, ["bf_inv_1", "bf_tap"],
                                   tmp_path, tmp_path / "work"))
    kinds = [(function.__name__, arguments[0]) for function, arguments in found]
    assert kinds == [("job_leakage", "bf_inv_1"), ("job_arc", "bf_inv_1"),
                     ("job_capacitance", "bf_inv_1"), ("job_leakage", "bf_tap")]


def test_jobs_without_netlist_fail(tmp_path):
    table = decks.load_table()
    with pytest.raises(CharError, match="not found"):
        list(characterise.jobs(table, {"tt": CORNER}, ["bf_inv_1"], tmp_path, tmp_path / "work"))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(CharError, match="bf_no_such_cell"):
        characterise.characterise(["bf_no_such_cell"], tmp_path, tmp_path / "work")


# --- three-state and opening-edge output ---------------------------------------

ONE = {"slew_ns": [0.05], "load_pf": [0.006]}


def test_edges_joined_rise_then_fall():
    lines = ["EDGE 0 0 rise 1.5 3e-11 4e-11 -1e-14 -2e-07 1.2",
             "EDGE 0 0 fall 1.5 2.5e-11 3.5e-11 -4e-15 -5e-07 0.0"]
    point = decks.pair_edges(lines, "case")
    assert point == ["POINT 0 0 1.5 1.5 3e-11 2.5e-11 4e-11 3.5e-11 -1e-14 -4e-15 -2e-07 -5e-07 1.2 0.0"]


@pytest.mark.parametrize("lines", [
    ["EDGE 0 0 fall 1.5 3e-11 4e-11 -1e-14 -2e-07 1.2", "EDGE 0 0 rise 1.5 3e-11 4e-11 -1e-14 -2e-07 0"],
    ["EDGE 0 0 rise 1.5 3e-11 4e-11 -1e-14 -2e-07 1.2", "EDGE 0 1 fall 1.5 3e-11 4e-11 -1e-14 -2e-07 0"],
    ["EDGE 0 0 rise 1.5 3e-11 4e-11 -1e-14 -2e-07 1.2"],
    ["EDGE 0 0 rise 1.5 3e-11 4e-11 -1e-14 1.2", "EDGE 0 0 fall 1.5 3e-11 4e-11 -1e-14 -2e-07 0"],
])
def test_garbled_edge_lines_fail(lines):
    with pytest.raises(CharError):
        decks.pair_edges(lines, "case")


def test_disable_tables_in_ns():
    tables = decks.parse_disable(["OFF 0 0 rise -5e-12 4e-10", "OFF 0 0 fall 3e-11 5e-10"], ONE, "case")
    assert tables["cell_rise"] == [[pytest.approx(-0.005)]]
    assert tables["cell_fall"] == [[pytest.approx(0.03)]]
    assert tables["rise_transition"] == [[pytest.approx(0.4)]]
    assert tables["fall_transition"] == [[pytest.approx(0.5)]]


@pytest.mark.parametrize("lines", [
    ["OFF 0 0 rise 1e-11 4e-10"],
    ["OFF 0 0 rise 1e-11 0", "OFF 0 0 fall 1e-11 4e-10"],
    ["OFF 0 0 rise 1e-11 4e-10", "OFF 0 1 fall 1e-11 4e-10"],
    ["OFF 0 0 up 1e-11 4e-10", "OFF 0 0 fall 1e-11 4e-10"],
    ["OFF 0 0 rise x 4e-10", "OFF 0 0 fall 1e-11 4e-10"],
])
def test_garbled_disable_lines_fail(lines):
    with pytest.raises(CharError):
        decks.parse_disable(lines, ONE, "case")


# --- updating earlier results ------------------------------------------------------

def test_update_replaces_only_named_cells(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"tt": {"bf_a": {"x": 1}, "bf_b": {"x": 2}}, "ss": {"bf_a": {"x": 3}, "bf_b": {"x": 4}}}))
    merged = characterise.updated(path, {"tt": {"bf_b": {"x": 20}}, "ss": {"bf_b": {"x": 40}}})
    assert merged == {"tt": {"bf_a": {"x": 1}, "bf_b": {"x": 20}}, "ss": {"bf_a": {"x": 3}, "bf_b": {"x": 40}}}


def test_update_without_earlier_results_fails(tmp_path):
    with pytest.raises(decks.CharError, match="no earlier results to update"):
        characterise.updated(tmp_path / "missing.json", {"tt": {}, "ss": {}})


def test_update_of_garbled_results_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{ not json")
    with pytest.raises(decks.CharError, match="no earlier results to update"):
        characterise.updated(path, {"tt": {}, "ss": {}})


def test_update_with_other_corners_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"tt": {}}))
    with pytest.raises(decks.CharError, match="not \\['ss', 'tt'\\]"):
        characterise.updated(path, {"tt": {}, "ss": {}})


def imports_of(module):
    tree = ast.parse((Path(__file__).resolve().parents[1] / "char" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("char"):
            found |= {node.module} if node.module != "char" else {f"char.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            found |= {a.name for a in node.names if a.name.startswith("char")}
    return found


def test_imports_run_one_way():
    assert not imports_of("decks") & {"char.characterise", "char.sequential"}
    assert "char.characterise" not in imports_of("sequential")
    assert {"char.decks", "char.sequential"} <= imports_of("characterise")


# --- capacitance with a path off ------------------------------------------------

def test_capacitance_off_takes_the_state_the_table_names(simulated):
    written = simulated(["CAP 1.2e-15 -2.4e-15"])
    entry = decks.load_table()["bf_mux4"]
    result = characterise.job_capacitance_off(("bf_mux4", entry, CORNER, "I0", "cells/bf_mux4.spice", "work",
                                               SETTING))
    assert result[0] == "capacitance_off" and result[3] == "I0"
    assert result[4] == pytest.approx({"rise": 0.001, "fall": 0.002})
    lines = written[0].split("\n")
    assert "VS1 side_S1 0 1.2" in lines and "VS0 side_S0 0 1.2" in lines


def test_capacitance_off_of_a_pin_without_an_off_state_fails(simulated):
    simulated(["CAP 1e-15 -1e-15"])
    entry = decks.load_table()["bf_mux4"]
    with pytest.raises(KeyError):
        characterise.job_capacitance_off(("bf_mux4", entry, CORNER, "S0", "cells/bf_mux4.spice", "work", SETTING))


def test_jobs_measure_each_off_state(tmp_path):
    table = decks.load_table()
    (tmp_path / "bf_mux4.spice").write_text("* stand-in\n")
    found = [arguments[3] for function, arguments in characterise.jobs(table, {"tt": CORNER}, ["bf_mux4"], tmp_path,
                                                                        tmp_path / "work")
             if function is characterise.job_capacitance_off]
    assert found == ["I0", "I1", "I2", "I3"]
