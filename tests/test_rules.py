# ----------------------------------------------------------------------------
# test_rules.py  rule loader tests
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from tech import rules

CASES = Path(__file__).with_name("cases")
SMALL = (CASES / "rules_small.json").read_text()
RULE_FILE = rules.RULE_FILE


def table_text(**changes):
    table = json.loads(SMALL)
    table["drc_rules"].update(changes)
    return json.dumps(table)


# --- key mapping -------------------------------------------------------------

@pytest.mark.parametrize("key, name", [
    ("Cnt_g1",        "Cnt.g1"),
    ("M1_c1",         "M1.c1"),
    ("NW_f1_digibnd", "NW.f1_digibnd"),
    ("Cnt_c_digibnd", "Cnt.c_digibnd"),
    ("grid",          "grid"),
])
def test_document_name_maps_first_underscore(key, name):
    assert rules.document_name(key) == name


def test_parse_finds_names_with_second_underscore():
    used = {"NW.f1_digibnd": "5.1", "Cnt.g1": "5.14", "M1.c1": "5.16"}
    assert rules.parse(SMALL, used) == {"NW.f1_digibnd": 0.24, "Cnt.g1": 0.09, "M1.c1": 0.05}


# --- missing and malformed rules ---------------------------------------------

def test_missing_rule_is_named():
    with pytest.raises(rules.RuleError, match=r"rule NW\.b is missing"):
        rules.parse(SMALL, {"NW.a": "5.1", "NW.b": "5.1"})


def test_text_value_in_listed_rule_is_named():
    with pytest.raises(rules.RuleError, match=r"rule LBE\.h is not a number: 'No value'"):
        rules.parse(SMALL, {"grid": "3.1", "LBE.h": "5.x"})


def test_text_value_in_unlisted_rule_is_ignored():
    assert rules.parse(SMALL, {"grid": "3.1", "NW.a": "5.1"}) == {"grid": 0.005, "NW.a": 0.62}


@pytest.mark.parametrize("value", [True, False])
def test_boolean_is_not_a_number(value):
    with pytest.raises(rules.RuleError, match=r"rule NW\.a is not a number"):
        rules.parse(table_text(NW_a=value), {"NW.a": "5.1"})


@pytest.mark.parametrize("value", ["0.62", None, [0.62], {"min": 0.62}])
def test_other_values_are_not_numbers(value):
    with pytest.raises(rules.RuleError, match=r"rule NW\.a is not a number"):
        rules.parse(table_text(NW_a=value), {"NW.a": "5.1"})


def test_integer_value_is_read_as_float():
    parsed = rules.parse(table_text(NW_a=1), {"NW.a": "5.1"})
    assert parsed == {"NW.a": 1.0}
    assert isinstance(parsed["NW.a"], float)


# Python's json reads a bare NaN, and a NaN rule would make every
# "at least" comparison in the template check pass.
def test_nan_is_not_a_number():
    text = SMALL.replace('"NW_a":          0.62', '"NW_a":          NaN')
    assert "NaN" in text
    with pytest.raises(rules.RuleError, match=r"NW\.a"):
        rules.parse(text, {"NW.a": "5.1"})


# --- garbled files -----------------------------------------------------------

@pytest.mark.parametrize("case", ["rules_garbled.json", "rules_no_table.json"])
def test_garbled_file_fails(case):
    with pytest.raises(rules.RuleError, match="not a drc_rules table"):
        rules.parse((CASES / case).read_text())


@pytest.mark.parametrize("text", ["", "[]", '"drc_rules"', "{}"])
def test_text_without_table_fails(text):
    with pytest.raises(rules.RuleError, match="not a drc_rules table"):
        rules.parse(text)


@pytest.mark.parametrize("text", ['{"drc_rules": ["NW_a", 0.62]}', '{"drc_rules": null}'])
def test_table_that_is_not_an_object_fails(text):
    with pytest.raises(rules.RuleError, match="not a drc_rules table"):
        rules.parse(text)


# --- PDK_ROOT ----------------------------------------------------------------

def test_pdk_root_without_kit_fails(fake_pdk, tmp_path, monkeypatch):
    fake_pdk("nokit", {RULE_FILE: SMALL})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleError) as caught:
        rules.load()
    message = str(caught.value)
    assert "PDK_ROOT" in message
    assert str(tmp_path) in message
    assert rules.KIT in message


def test_pdk_root_argument_without_kit_fails(fake_pdk, tmp_path, monkeypatch):
    fake_pdk("nokit", {RULE_FILE: SMALL})
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match=r"PDK_ROOT .* holds no ihp-sg13g2 kit"):
        rules.load(str(tmp_path))


@pytest.mark.parametrize("setting", [None, ""])
def test_pdk_root_unset_fails(setting, monkeypatch):
    if setting is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", setting)
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.load()


def test_kit_without_rule_file_fails(fake_pdk, tmp_path):
    fake_pdk(rules.KIT, {"README": "empty kit\n"})
    with pytest.raises(rules.RuleError, match="rule file .* not found"):
        rules.load(str(tmp_path))


# --- the PDK's own file ------------------------------------------------------

def test_kit_is_installed():
    assert rules.kit_root().is_dir()
    assert (rules.kit_root() / RULE_FILE).is_file()


def test_kit_rules_load(kit_rules):
    assert set(kit_rules) == set(rules.USED)
    assert all(isinstance(value, float) and math.isfinite(value) for value in kit_rules.values())
    assert kit_rules["grid"] == 0.005


def test_kit_file_holds_text_value():
    table = json.loads((rules.kit_root() / RULE_FILE).read_text())["drc_rules"]
    assert table["LBE_h"] == "No value"
    assert "LBE.h" not in rules.USED
