# ----------------------------------------------------------------------------
# test_datasheet.py  pin-state and cost tables
# ----------------------------------------------------------------------------

import json

import pytest

from char import datasheet
from char.decks import load_table
from char.datasheet import DatasheetError

INDEX = {"slew_ns": [0.02, 0.1], "load_pf": [0.001, 0.01, 0.1]}


# --- cost model --------------------------------------------------------------

def test_table_points_count_two_transients_for_an_edge():
    entry = {"arcs": [{"pin": "A", "output": "Y"}, {"pin": "WL", "output": "Q", "type": "rising_edge"},
                      {"pin": "OE", "output": "Z", "type": "three_state_disable"}]}
    assert datasheet.table_points(entry, INDEX) == 6 + 12 + 12


def test_fit_and_model_by_hand():
    rows = [{"transistors": 2, "points": 100, "tables": 0, "arc_s": 4.0, "constraint_s": 0.0},
            {"transistors": 10, "points": 300, "tables": 12, "arc_s": 60.0, "constraint_s": 24.0}]
    point_cost, table_cost = datasheet.fit(rows)
    # 64 s over 2 x 100 + 10 x 300 transistor-points, 24 s over 10 x 12 transistor-tables
    assert point_cost == pytest.approx(64 / 3200)
    assert table_cost == pytest.approx(24 / 120)
    datasheet.model(rows, point_cost, table_cost)
    assert rows[0]["model_s"] == pytest.approx(4.0)
    assert rows[1]["model_s"] == pytest.approx(60.0 + 24.0)


def test_fit_without_arc_work_fails():
    with pytest.raises(DatasheetError):
        datasheet.fit([{"transistors": 2, "points": 0, "tables": 0, "arc_s": 1.0, "constraint_s": 0.0}])


def test_transistors_of_the_inverter():
    assert datasheet.transistors("cells/bf_inv_1.spice") == 2


def test_cut_off_schematic_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt bf_inv_1 A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")
    with pytest.raises(DatasheetError, match="no .ends"):
        datasheet.transistors(path)


# --- cost record --------------------------------------------------------------

GOOD = {"bf_inv_1": {"tt": {"arc": 3.0, "leakage": 0.5}, "ss": {"arc": 3.5}}}


@pytest.mark.parametrize("record", [
    "not json",
    json.dumps([1, 2]),
    json.dumps({"bf_inv_1": {"tt": {"arc": 3.0}}}),
    json.dumps({"bf_inv_1": {"tt": {"arc": "x"}, "ss": {"arc": 1.0}}}),
    json.dumps({"bf_inv_1": {"tt": {"arc": -1.0}, "ss": {"arc": 1.0}}}),
])
def test_garbled_cost_record_fails(tmp_path, record):
    path = tmp_path / "cost.json"
    path.write_text(record)
    with pytest.raises(DatasheetError):
        datasheet.read_cost(path)


def test_missing_cost_record_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_cost(tmp_path / "none.json")


def test_cell_without_a_cost_record_fails():
    with pytest.raises(DatasheetError, match="no cost record"):
        datasheet.built_rows(load_table(), GOOD, "cells")


@pytest.mark.parametrize("dropped", ["arc", "constraint"])
def test_cost_record_without_a_kind_fails(dropped):
    table = load_table()
    cost = {cell: {corner: {"arc": 6.0, "constraint": 3.0} for corner in ("tt", "ss")}
            for cell, entry in table.items() if cell.startswith("bf_") and entry.get("arcs")}
    del cost["bf_cfgbit"]["ss"][dropped]
    with pytest.raises(DatasheetError, match="lacks"):
        datasheet.built_rows(table, cost, "cells")


def test_document_sums_the_library(tmp_path):
    table = load_table()
    cost = {cell: {"tt": {"arc": 6.0, "constraint": 3.0 if entry.get("latch") else 0.0},
                   "ss": {"arc": 6.0, "capacitance": 1.0, "constraint": 1e-9}}
            for cell, entry in table.items() if cell.startswith("bf_") and entry.get("arcs")}
    results = {corner: {"bf_mux4": {"capacitance": {pin: {"rise": 0.003, "fall": 0.0031} for pin in PINS},
                                    "capacitance_off": {pin: {"rise": 0.001, "fall": 0.0009} for pin in PINS}}}
               for corner in ("tt", "ss")}
    text, library = datasheet.document(table, cost, "cells", "a test record", study_case(), results,
                                       MISMATCH)
    assert "reaches 6.90 % at seed 18; 2 samples exceed 5 %" in " ".join(text.split())
    assert "| 3.10" in text.replace("     - ", "| ") and "| 1.00" in text.replace("     - ", "| ")
    assert "a test record" in text
    assert "bf_cfgbit (planned)" not in text and "bf_mux4 (planned)" not in text
    assert "bf_cfgff (planned)" in text
    # the constraint section gives the tables' size and slew range from the table
    constraint = table["constraint"]
    joined = " ".join(text.split())
    assert (f"{len(constraint['data_ns'])} by {len(constraint['enable_ns'])} tables over data and enable "
            "slew, from 18.6 ps to 1.1 ns of data slew and from 18.6 ps to 1.1 ns of enable slew") in joined
    assert "(WL and BL of bf_cfgbit) take a max_transition of 1.1 ns, the end of the tables" in joined
    assert "Every other input pin takes 2.5 ns" in joined
    assert ("Setup and pulse width are taken with QB of bf_cfgbit at the latch's load of 5 fF and hold with it "
            "unloaded") in joined
    # the built cells' model adds up to their arc and constraint seconds
    built = datasheet.built_rows(table, cost, "cells")
    point_cost, table_cost = datasheet.fit(built)
    datasheet.model(built, point_cost, table_cost)
    assert sum(row["model_s"] for row in built) == pytest.approx(12.0 * len(cost) + 3.0)
    assert library > sum(row["model_s"] for row in built)


# --- inputs that follow a select state ------------------------------------------

PINS = ("I0", "I1", "I2", "I3")


def mux_results(selected=0.003, off=0.001):
    return {corner: {"bf_mux4": {"capacitance": {pin: {"rise": selected, "fall": selected} for pin in PINS},
                                 "capacitance_off": {pin: {"rise": off, "fall": off} for pin in PINS}}}
            for corner in ("tt", "ss")}


def test_off_state_rows_give_both_values():
    rows = datasheet.off_state_rows(load_table(), mux_results())
    assert len(rows) == 8
    assert rows[0] == ("bf_mux4", "I0", "tt", pytest.approx(3.0), pytest.approx(1.0))


@pytest.mark.parametrize("results", [
    {"tt": {"bf_mux4": {"capacitance": {}}}},
    {"tt": {}},
    mux_results(off=-0.001),
])
def test_missing_or_garbled_off_state_fails(results):
    with pytest.raises(DatasheetError):
        datasheet.off_state_rows(load_table(), results)


# --- mux spread over mismatch ---------------------------------------------------

MISMATCH = {"generator": "a mismatch case", "netlist": "bf_mux4.spice", "corner": "tt", "seeds": [1, 50],
            "samples": 50, "nominal_pct": 1.6354, "mean": 3.5239, "sigma": 1.1494, "largest": 6.9016,
            "largest_seed": 18, "over_limit": 2}


def test_mismatch_record_reads_back(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(MISMATCH))
    assert datasheet.read_mismatch(path) == MISMATCH


@pytest.mark.parametrize("change", [
    lambda record: record.pop("sigma"),
    lambda record: record.update(mean="much"),
    lambda record: record.update(samples=0),
    lambda record: record.update(extra=1),
])
def test_garbled_mismatch_record_fails(tmp_path, change):
    record = dict(MISMATCH)
    change(record)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DatasheetError):
        datasheet.read_mismatch(path)


def test_missing_mismatch_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not readable"):
        datasheet.read_mismatch(tmp_path / "missing.json")


# --- pin capacitance study ------------------------------------------------------

def study_case():
    errors = {"mixed7/tt/rise": 1.2, "mixed7/tt/fall": -2.5, "mixed7/ss/rise": 0.5, "mixed7/ss/fall": 0.7,
              "cfgbit/tt/rise": -8.0, "cfgbit/ss/rise": -9.0}
    methods = {name: {"ratio_to_swing": [1.0, 1.0] if name == "swing" else [0.7, 0.8],
                      "ring_error_pct": {"tt": -2.0, "ss": -2.2},
                      "path_error_pct": dict(errors)} for name in datasheet.METHOD_NAMES}
    return {"generator": "a study case", "slew_ns": 0.05, "load_pf": 0.006, "methods": methods}


def write_study(tmp_path, study):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(study))
    return path


def test_study_reads_back(tmp_path):
    assert datasheet.read_study(write_study(tmp_path, study_case()))["generator"] == "a study case"


@pytest.mark.parametrize("order", [(-2.5, 1.2), (1.2, -2.5)])
def test_worst_path_by_size_in_both_orders(order):
    errors = {"a/tt/rise": order[0], "b/tt/fall": order[1], "c/ss/rise": 9.0, "cfgbit/tt/rise": -8.0}
    key, value = datasheet.worst_path(errors, "tt")
    assert value == -2.5 and key == ("a/tt/rise" if order[0] == -2.5 else "b/tt/fall")
    assert datasheet.worst_path(errors, "tt", bit_line=True) == ("cfgbit/tt/rise", -8.0)


def test_worst_path_of_an_untimed_corner_fails():
    with pytest.raises(DatasheetError, match="no path timed at ff"):
        datasheet.worst_path({"a/tt/rise": 1.0}, "ff")


def garbled(change):
    study = study_case()
    change(study)
    return study


@pytest.mark.parametrize("study, message", [
    (garbled(lambda study: study["methods"].pop("half")), "holds methods"),
    (garbled(lambda study: study["methods"]["matched"].pop("ring_error_pct")), "garbled"),
    (garbled(lambda study: study["methods"]["matched"].update(ratio_to_swing=[0.9, 0.8])), "ratios"),
    (garbled(lambda study: study["methods"]["half"]["path_error_pct"].pop("cfgbit/ss/rise")), "other paths"),
    (garbled(lambda study: study["methods"]["swing"]["path_error_pct"].update({"x/tt/rise": "much"})),
     "garbled"),
    ([], "holds methods"),
])
def test_garbled_study_fails(tmp_path, study, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_study(write_study(tmp_path, study))


def test_missing_study_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not readable"):
        datasheet.read_study(tmp_path / "missing.json")


def test_method_section_names_the_chosen_method_and_its_figures():
    lines = []
    datasheet.method_section(lines, study_case())
    text = " ".join(lines)
    assert "keeps charge over the whole swing" in text
    assert "within 2.50 % of ngspice apart from the bit-line path" in text
    assert "a line that also loads a bf_mux4 input off the timed path" in text
    assert "a hold check on such a line is optimistic" in text
    assert "-2.50 % (mixed7), +0.70 % (mixed7)" in text
    assert "-8.00 % (cfgbit), -9.00 % (cfgbit)" in text


# --- pin states ----------------------------------------------------------------

def test_bit_line_state_names_the_word_line_low():
    states = {(cell, pin): state for cell, pin, state in datasheet.capacitance_states(load_table())}
    assert states[("bf_cfgbit", "BL")] == "WL low, RWL low (RWLB high)"
    assert states[("bf_cfgbit", "RWLB")].endswith(", RWL switching as its complement")
    assert "RWL low (RWLB high)" in states[("bf_cfgbit", "RBL")]
    assert states[("bf_cfgbit", "RBL")].endswith("driver off")
    assert states[("bf_inv_1", "A")] == "no other input"
