# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writer tests
# ----------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from char import liberty, libparse
from char.liberty import WriteError

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef"

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
INDEX = {"slew_ns": [0.05, 2.5], "load_pf": [0.006, 0.012]}
TABLE = {
    "index": INDEX,
    "bf_inv_1": {"inputs": ["A"], "function": {"Y": "!A"},
                 "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate"}]},
    "bf_tap": {"kind": "tap"},
}

# each table holds its own values, so a swapped table shows up
TABLES = {
    "cell_rise":       [[0.0345, 0.0513], [0.0926, 0.1216]],
    "cell_fall":       [[0.0300, 0.0433], [0.0826, 0.1057]],
    "rise_transition": [[0.0325, 0.0564], [0.0697, 0.0878]],
    "fall_transition": [[0.0251, 0.0432], [0.0588, 0.0701]],
    "rise_power":      [[0.00312, 0.00308], [0.00354, 0.00341]],
    "fall_power":      [[0.00101, 0.00097], [0.00145, 0.00133]],
}


@pytest.fixture
def results():
    return {
        "bf_inv_1": {
            "arcs": [{"arc": dict(TABLE["bf_inv_1"]["arcs"][0]), "tables": copy.deepcopy(TABLES)}],
            "capacitance": {"A": {"rise": 0.0034, "fall": 0.0030}},
            "leakage": {"0": 37.5, "1": 54.0},
        },
        "bf_tap": {"arcs": [], "capacitance": {}, "leakage": {"-": 12.0}},
    }


def write(results, lef_dir=LEF):
    return liberty.library_text(CORNER, TABLE, results, lef_dir, "tests/test_liberty.py")


# --- round trip --------------------------------------------------------------

def test_written_library_parses_back(results):
    library = libparse.parse(write(results))
    assert library.args == ["bf_slices_tt_1p20V_25C"]

    cell = library.one("cell", "bf_inv_1")
    assert float(cell.attributes["area"]) == pytest.approx(1.44 * 3.78)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx((37.5 + 54.0) / 2)
    pin = cell.one("pin", "A")
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0032)
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0034)

    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = libparse.timing_table(library, "bf_inv_1", "Y", "A", kind)
        assert (table.index_1, table.index_2) == (INDEX["slew_ns"], INDEX["load_pf"])
        assert table.values == TABLES[kind]
    table = libparse.timing_table(library, "bf_inv_1", "Y", "A", "cell_rise")
    assert table.lookup(2.5, 0.006) == pytest.approx(0.0926)

    power = cell.one("pin", "Y").one("internal_power")
    for kind in ("rise_power", "fall_power"):
        assert libparse.Table(power.one(kind)).values == TABLES[kind]


def test_leakage_states_written(results):
    cell = libparse.parse(write(results)).one("cell", "bf_inv_1")
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in cell.find("leakage_power")}
    assert states == {"!A": 37.5, "A": 54.0}


def test_physical_cell_written(results):
    cell = libparse.parse(write(results)).one("cell", "bf_tap")
    assert cell.attributes["is_physical_only"] == "true"
    assert cell.find("pin") == [] and cell.find("leakage_power") == []


# --- when expressions --------------------------------------------------------

@pytest.mark.parametrize("code, expression", [("00", "!A&!B"), ("01", "!A&B"),
                                              ("10", "A&!B"), ("11", "A&B")])
def test_when_expression(code, expression):
    assert liberty.when_expression(["A", "B"], code) == expression


@pytest.mark.parametrize("code, expression", [("101", "WL&!BL&RWL&!RWLB"),
                                              ("010", "!WL&BL&!RWL&RWLB")])
def test_when_expression_with_complements(code, expression):
    complements = {"RWLB": "RWL"}
    assert liberty.when_expression(["WL", "BL", "RWL"], code, complements) == expression


# --- incomplete results ------------------------------------------------------

def test_input_without_capacitance_fails(results):
    del results["bf_inv_1"]["capacitance"]["A"]
    with pytest.raises(WriteError, match="pin A has no capacitance"):
        write(results)


def test_output_without_arc_fails(results):
    results["bf_inv_1"]["arcs"] = []
    with pytest.raises(WriteError, match="output Y has no arc"):
        write(results)


def test_cell_without_leakage_fails(results):
    results["bf_tap"]["leakage"] = {}
    with pytest.raises(WriteError, match="bf_tap has no leakage"):
        write(results)


# --- LEF area ----------------------------------------------------------------

def test_lef_area():
    assert liberty.lef_area(LEF, "bf_inv_1") == pytest.approx(5.4432)


def test_missing_lef_fails(results, tmp_path):
    with pytest.raises(WriteError, match="not found"):
        write(results, tmp_path)


def test_lef_without_size_fails(tmp_path):
    text = (LEF / "bf_inv_1.lef").read_text()
    lines = [line for line in text.splitlines(keepends=True) if "SIZE" not in line]
    assert len(lines) == len(text.splitlines()) - 1
    (tmp_path / "bf_inv_1.lef").write_text("".join(lines))
    with pytest.raises(WriteError, match="has no SIZE"):
        liberty.lef_area(tmp_path, "bf_inv_1")


# --- slew limits ------------------------------------------------------------------
# Every input takes up to 2.5 ns, which the delay tables reach. A latch's data
# and enable pins take no slower edge than their constraint axes hold.

def test_every_pin_states_the_max_transition(results):
    text = write(results)
    assert "default_max_transition : 2.5;" in text
    assert "      max_transition : 2.5;" in text


@pytest.mark.parametrize("end, passes", [(2.5, True), (2.49, False)])
def test_delay_axis_short_of_max_transition_fails(results, end, passes):
    table = copy.deepcopy(TABLE)
    table["index"]["slew_ns"] = [0.05, end]
    if passes:
        liberty.library_text(CORNER, table, results, LEF, "test")
    else:
        with pytest.raises(WriteError, match="slew_ns axis ends at 2.49 ns"):
            liberty.library_text(CORNER, table, results, LEF, "test")


LATCH_ENTRY = {"inputs": ["WL", "BL", "RWL"], "latch": {"enable": "WL", "data": "BL", "output": "Q"}}


@pytest.mark.parametrize("data_end, enable_end", [(1.1, 0.9), (0.9, 1.1)])
def test_latch_pins_end_at_their_own_constraint_axis(data_end, enable_end):
    index = {"data_ns": [0.02, data_end], "enable_ns": [0.02, enable_end]}
    assert liberty.max_transition(LATCH_ENTRY, "BL", index) == data_end
    assert liberty.max_transition(LATCH_ENTRY, "WL", index) == enable_end
    assert liberty.max_transition(LATCH_ENTRY, "RWL", index) == liberty.MAX_TRANSITION_NS


def test_latch_pin_never_slower_than_the_library_default():
    index = {"data_ns": [0.02, 3.0], "enable_ns": [0.02, 3.0]}
    assert liberty.max_transition(LATCH_ENTRY, "BL", index) == liberty.MAX_TRANSITION_NS


def test_project_bit_pins_end_at_the_constraint_tables():
    from char.decks import load_table
    table = load_table()
    entry, index = table["bf_cfgbit"], table["constraint"]
    assert liberty.max_transition(entry, "WL", index) == max(index["enable_ns"])
    assert liberty.max_transition(entry, "BL", index) == max(index["data_ns"])
    assert max(table["index"]["slew_ns"]) >= liberty.MAX_TRANSITION_NS


# --- latch constraints ---------------------------------------------------------

CONSTRAINT_INDEX = {"data_ns": [0.02, 0.1], "enable_ns": [0.02, 0.1]}
FOUND = {"setup_1": [[0.04, 0.05], [0.06, 0.07]], "setup_0": [[0.08, 0.09], [0.10, 0.11]],
         "hold_1": [[-0.01, -0.02], [-0.03, -0.04]], "hold_0": [[-0.05, -0.06], [-0.07, -0.08]],
         "pulse_1": [[0.07, 0.12]], "pulse_0": [[0.09, 0.10]]}


def test_setup_rise_is_data_rising_and_hold_rise_is_data_leaving_zero():
    text = "\n".join(liberty.constraint_lines("bf_cfgbit", "WL", {"constraints": FOUND}, CONSTRAINT_INDEX))
    setup = text[text.index("setup_falling"):text.index("hold_falling")]
    hold = text[text.index("hold_falling"):]
    assert setup.index('"0.04, 0.05"') < setup.index("fall_constraint") < setup.index('"0.08, 0.09"')
    assert hold.index('"-0.05, -0.06"') < hold.index("fall_constraint") < hold.index('"-0.01, -0.02"')


@pytest.mark.parametrize("missing", ["setup_1", "setup_0", "hold_1", "hold_0"])
def test_missing_constraint_table_fails(missing):
    found = {key: value for key, value in FOUND.items() if key != missing}
    with pytest.raises(liberty.WriteError):
        liberty.constraint_lines("bf_cfgbit", "WL", {"constraints": found}, CONSTRAINT_INDEX)


@pytest.mark.parametrize("order", [("pulse_1", "pulse_0"), ("pulse_0", "pulse_1")])
def test_pulse_width_takes_the_wider_write(order):
    found = {order[0]: [[0.07, 0.12]], order[1]: [[0.09, 0.10]]}
    text = "\n".join(liberty.pulse_lines("bf_cfgbit", "WL", {"constraints": found}, CONSTRAINT_INDEX))
    assert 'values ("0.09, 0.12");' in text


def test_missing_pulse_table_fails():
    with pytest.raises(liberty.WriteError):
        liberty.pulse_lines("bf_cfgbit", "WL", {"constraints": {"pulse_1": [[0.1, 0.1]]}}, CONSTRAINT_INDEX)


# --- three-state load axis ---------------------------------------------------
# A timer adds Z's own capacitance to the net, so every table of Z is indexed by
# the external load of its simulation plus the capacitance of its output edge.

TBUF = {"inputs": ["A", "OE"], "function": {"Z": "A"}, "three_state": {"Z": "!OE"},
        "arcs": [{"pin": "A", "output": "Z", "sense": "positive_unate", "when": {"OE": 1}}]}


def tbuf_results(rise, fall):
    return {"bf_tbuf": {
        "arcs": [{"arc": dict(TBUF["arcs"][0]), "tables": copy.deepcopy(TABLES)}],
        "capacitance": {"A": {"rise": 0.002, "fall": 0.002}, "OE": {"rise": 0.003, "fall": 0.003},
                        "Z": {"rise": rise, "fall": fall}},
        "leakage": {"00": 1.0, "01": 2.0, "10": 3.0, "11": 4.0},
    }}


@pytest.mark.parametrize("rise, fall", [(0.0019, 0.0025), (0.0025, 0.0019)])
def test_three_state_tables_indexed_by_total_load(rise, fall):
    table = dict(TABLE, bf_tbuf=TBUF)
    library = libparse.parse(liberty.library_text(CORNER, table, tbuf_results(rise, fall), LEF, "test"))
    own = {"cell_rise": rise, "rise_transition": rise, "cell_fall": fall, "fall_transition": fall}
    for kind, extra in own.items():
        found = libparse.timing_table(library, "bf_tbuf", "Z", "A", kind)
        assert found.index_2 == pytest.approx([load + extra for load in INDEX["load_pf"]])
        assert found.values == TABLES[kind]
    other = {"cell_rise": fall, "cell_fall": rise}
    for kind, extra in other.items():
        found = libparse.timing_table(library, "bf_tbuf", "Z", "A", kind)
        assert found.index_2 != pytest.approx([load + extra for load in INDEX["load_pf"]])
    power = library.one("cell", "bf_tbuf").one("pin", "Z").one("internal_power")
    assert libparse.Table(power.one("rise_power")).index_2 == pytest.approx([0.006 + rise, 0.012 + rise])
    assert libparse.Table(power.one("fall_power")).index_2 == pytest.approx([0.006 + fall, 0.012 + fall])


def test_ordinary_output_keeps_the_external_load_axis(results):
    library = libparse.parse(write(results))
    for kind in ("cell_rise", "cell_fall"):
        assert libparse.timing_table(library, "bf_inv_1", "Y", "A", kind).index_2 == INDEX["load_pf"]


def test_unknown_table_kind_has_no_edge():
    with pytest.raises(WriteError, match="no output edge"):
        liberty.total_load_index(INDEX, {"rise": 0.001, "fall": 0.002}, "cell_skew")


def test_output_without_own_capacitance_keeps_its_axis():
    assert liberty.total_load_index(INDEX, None, "cell_rise") is INDEX
