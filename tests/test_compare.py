# ----------------------------------------------------------------------------
# test_compare.py  kit comparison tests
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from char import compare, libparse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
BF_LIB = CASES / "compare_bf.lib"
KIT_LIB = CASES / "compare_kit.lib"
COMMITTED = ROOT / "doc" / "kit_comparison.rst"


def case_paths(tmp_path, **changes):
    paths = {"tt_lib":     BF_LIB,
             "ss_lib":     BF_LIB,
             "kit_tt_lib": KIT_LIB,
             "kit_ss_lib": KIT_LIB,
             "lef":        CASES / "compare_bf.lef",
             "kit_lef":    CASES / "compare_kit.lef",
             "cells":      CASES / "compare_cells.toml",
             "output":     tmp_path / "kit_comparison.rst"}
    paths.update(changes)
    return paths


def variant(tmp_path, source, old, new):
    """A copy of a case file with one piece of text replaced."""
    text = source.read_text()
    assert old in text
    path = tmp_path / f"changed_{source.name}"
    path.write_text(text.replace(old, new))
    return path


def arc_values(result, cell, corner="tt"):
    for item in result["arcs"]:
        if item["cell"] == cell and item["corner"] == corner:
            return item
    raise AssertionError(f"no {corner} arc of {cell}")


# --- interpolation at the common point -------------------------------------------
# Worked out on paper from the case files. bf grid: slew 0.015 to 0.025 ns gives
# u = 0.36, load 0.002 to 0.010 pF gives v = 0.5. Kit grid (load first): load
# 0.001 to 0.011 pF gives 0.5, slew 0.0086 to 0.0486 ns gives 0.25.

@pytest.mark.parametrize("path, cell, pin, output, rise, fall", [
    (BF_LIB,  "bf_inv_1",             "A", "Y", 0.258, 0.0816),
    (BF_LIB,  "bf_dlyasym",           "A", "Z", 0.540, 0.1316),
    (KIT_LIB, "sg13g2_inv_1",         "A", "Y", 0.045, 0.0275),
    (KIT_LIB, "sg13g2_dlygate4sd3_1", "A", "X", 0.325, 0.230),
])
def test_delay_at_common_point(path, cell, pin, output, rise, fall):
    values = compare.arc(compare.Liberty(path), cell, pin, output)
    assert values["rise"] == pytest.approx(rise, abs=1e-9)
    assert values["fall"] == pytest.approx(fall, abs=1e-9)


def test_delay_ratios_in_comparison(tmp_path):
    result = compare.compare(case_paths(tmp_path))
    item = arc_values(result, "bf_inv_1")
    assert item["kit_arc"] == ("A", "Y")
    assert item["rise_ratio"] == pytest.approx(0.258 / 0.045, rel=1e-9)
    assert item["fall_ratio"] == pytest.approx(0.0816 / 0.0275, rel=1e-9)
    assert arc_values(result, "bf_dlyasym")["kit_arc"] == ("A", "X")


# --- switching energy --------------------------------------------------------------
# bf_inv_1 carries its energy in rise_power only and bf_dlyasym in fall_power
# only, both 0.003 + 0.36 x 0.005 = 0.0048 pJ.

@pytest.mark.parametrize("path, cell, pin, output, energy", [
    (BF_LIB,  "bf_inv_1",             "A", "Y", 0.0048),
    (BF_LIB,  "bf_dlyasym",           "A", "Z", 0.0048),
    (KIT_LIB, "sg13g2_inv_1",         "A", "Y", 0.003),
    (KIT_LIB, "sg13g2_dlygate4sd3_1", "A", "X", 0.022),
])
def test_energy_is_rise_plus_fall(path, cell, pin, output, energy):
    values = compare.arc(compare.Liberty(path), cell, pin, output)
    assert values["energy"] == pytest.approx(energy, abs=1e-12)


def test_energy_table_in_document(tmp_path):
    paths = case_paths(tmp_path)
    text = compare.render(compare.compare(paths), paths)
    assert "     - 4.80\n     - sg13g2_inv_1\n     - 3.00\n     - 1.60\n" in text
    assert "     - 4.80\n     - sg13g2_dlygate4sd3_1\n     - 22.00\n     - 0.22\n" in text


# --- area --------------------------------------------------------------------------

def test_area_from_lef(tmp_path):
    result = compare.compare(case_paths(tmp_path))
    ratios = {item["cell"]: item["ratio"] for item in result["areas"]}
    assert ratios["bf_inv_1"] == pytest.approx(5.04 / 3.78, rel=1e-9)
    assert ratios["bf_dlyasym"] == pytest.approx(12.48 * 5.04 / (4.32 * 3.78), rel=1e-9)
    assert ratios["bf_fill_1"] == pytest.approx(5.04 / 3.78, rel=1e-9)
    assert result["unmatched"] == ["bf_tap"]
    assert "bf_fill_1" not in {item["cell"] for item in result["arcs"]}


# --- refused inputs ----------------------------------------------------------------

@pytest.mark.parametrize("key", ["tt_lib", "ss_lib", "kit_tt_lib", "kit_ss_lib"])
def test_missing_liberty_fails(tmp_path, key):
    paths = case_paths(tmp_path, **{key: tmp_path / "absent.lib"})
    with pytest.raises(compare.CompareError, match="not found"):
        compare.compare(paths)


@pytest.mark.parametrize("key, name", [
    ("lef",     "absent_lef"),
    ("kit_lef", "nokit/sg13g2_stdcell.lef"),
])
def test_missing_lef_fails(tmp_path, key, name):
    paths = case_paths(tmp_path, **{key: tmp_path / name})
    with pytest.raises(compare.CompareError, match="not found"):
        compare.compare(paths)


def test_macro_missing_from_lef_fails(tmp_path):
    lef = variant(tmp_path, CASES / "compare_kit.lef", "MACRO sg13g2_inv_1", "MACRO sg13g2_inv_9")
    lef.write_text(lef.read_text().replace("END sg13g2_inv_1", "END sg13g2_inv_9"))
    with pytest.raises(compare.CompareError, match="no MACRO sg13g2_inv_1"):
        compare.compare(case_paths(tmp_path, kit_lef=lef))


def test_garbled_lef_fails(tmp_path):
    lef = variant(tmp_path, CASES / "compare_bf.lef", "SIZE 1.44 BY 5.04", "SIZE 1.44 5.04")
    with pytest.raises(compare.CompareError, match="unparsed SIZE"):
        compare.compare(case_paths(tmp_path, lef=lef))


def test_cell_missing_from_kit_library_fails(tmp_path):
    kit = variant(tmp_path, KIT_LIB, "cell (sg13g2_dlygate4sd3_1)", "cell (sg13g2_dlygate4sd3_2)")
    with pytest.raises(compare.CompareError, match="cell sg13g2_dlygate4sd3_1 not found"):
        compare.compare(case_paths(tmp_path, kit_ss_lib=kit))


@pytest.mark.parametrize("key", ["tt_lib", "kit_ss_lib"])
def test_garbled_liberty_fails(tmp_path, key):
    paths = case_paths(tmp_path, **{key: CASES / "compare_garbled.lib"})
    with pytest.raises(compare.CompareError, match="compare_garbled.lib"):
        compare.compare(paths)


def test_garbled_table_value_fails(tmp_path):
    lib = variant(tmp_path, BF_LIB, '"0.100, 0.200, 0.900"', '"0.100, 0.2O0, 0.900"')
    with pytest.raises(compare.CompareError, match="not a list of numbers"):
        compare.compare(case_paths(tmp_path, tt_lib=lib))


def test_mapped_pin_missing_fails(tmp_path):
    kit = variant(tmp_path, KIT_LIB, "pin (X)", "pin (Q)")
    with pytest.raises(compare.CompareError, match="pin X of sg13g2_dlygate4sd3_1 not found"):
        compare.compare(case_paths(tmp_path, kit_tt_lib=kit))


def test_cell_without_mapping_fails(tmp_path):
    pins = {"bf_inv_1": {"A": "A", "Y": "Y"}}
    with pytest.raises(compare.CompareError, match="bf_dlyasym has arcs but no pin mapping"):
        compare.compare(case_paths(tmp_path), pins=pins)


def test_pin_without_mapping_fails(tmp_path):
    pins = dict(compare.PINS, bf_dlyasym={"A": "A"})
    with pytest.raises(compare.CompareError, match="pin Z has no kit pin"):
        compare.compare(case_paths(tmp_path), pins=pins)


def test_timing_sense_mismatch_fails(tmp_path):
    kit = variant(tmp_path, KIT_LIB, "positive_unate", "negative_unate")
    with pytest.raises(compare.CompareError, match="positive_unate but"):
        compare.compare(case_paths(tmp_path, kit_tt_lib=kit))


def test_corner_mismatch_fails(tmp_path):
    kit = variant(tmp_path, KIT_LIB, "nom_temperature : 25;", "nom_temperature : 125;")
    with pytest.raises(compare.CompareError, match="corner ss"):
        compare.compare(case_paths(tmp_path, kit_ss_lib=kit))


def test_other_units_fail(tmp_path):
    kit = variant(tmp_path, KIT_LIB, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(compare.CompareError, match="units"):
        compare.compare(case_paths(tmp_path, kit_tt_lib=kit))


def test_point_outside_grid_fails(tmp_path):
    kit = variant(tmp_path, KIT_LIB, '"0.0086, 0.0486"', '"0.0286, 0.0486"')
    with pytest.raises(compare.CompareError, match="outside the index"):
        compare.compare(case_paths(tmp_path, kit_tt_lib=kit))


# --- command line ------------------------------------------------------------------

def run(paths):
    arguments = [sys.executable, "-m", "char.compare"]
    for key, value in paths.items():
        arguments += ["--" + key.replace("_", "-"), str(value)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def test_command_writes_document(tmp_path):
    paths = case_paths(tmp_path)
    result = run(paths)
    assert result.returncode == 0, result.stderr
    text = paths["output"].read_text()
    words = " ".join(text.split())
    assert text.startswith(".. Generated by char/compare.py")
    assert "an input slew of 0.0186 ns and a load of 0.006 pF" in words
    assert "compare_bf.lib as given" in words


@pytest.mark.parametrize("key, path", [
    ("tt_lib",  CASES / "absent.lib"),
    ("ss_lib",  CASES / "compare_garbled.lib"),
    ("kit_lef", CASES / "nokit.lef"),
])
def test_command_fails_with_message(tmp_path, key, path):
    paths = case_paths(tmp_path, **{key: path})
    result = run(paths)
    assert result.returncode != 0
    assert result.stderr.startswith("compare: ")
    assert not paths["output"].exists()


# --- committed report --------------------------------------------------------------

def test_committed_document_is_current():
    paths = dict(compare.DEFAULTS)
    assert COMMITTED.is_file(), f"{COMMITTED} is missing"
    assert compare.render(compare.compare(paths), paths) == COMMITTED.read_text()


# --- rows as high as the kit's ---------------------------------------------------

def test_equal_row_heights_state_width_ratios(tmp_path):
    text = (CASES / "compare_bf.lef").read_text().replace("BY 5.04", "BY 3.78")
    lef = tmp_path / "equal_rows.lef"
    lef.write_text(text)
    paths = case_paths(tmp_path, lef=lef)
    document = compare.render(compare.compare(paths), paths)
    assert "rows as high as the kit's (3.78 um), so an area ratio is a\nwidth ratio." in document
    assert "bf_inv_1 and bf_fill_1 are as wide as their kit cells.\n" in document
    assert "row height" not in document


# --- arcs told apart by their when -------------------------------------------------

def test_when_literals_in_either_notation():
    assert compare.literals("!S1&!I0&I1") == compare.literals("(I1 * !I0 * !S1)")
    assert compare.literals("(!A0 * A1 * !S1)") == frozenset({("A0", 0), ("A1", 1), ("S1", 0)})
    with pytest.raises(compare.CompareError, match="unparsed when"):
        compare.literals("S1 | A0")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_related_picks_the_group_of_its_when(order):
    text = "library (case) { cell (c) { pin (X) { " + " ".join(
        f'timing () {{ related_pin : "S0"; when : "{"!" if level else ""}A0&{"" if level else "!"}A1"; }}'
        for level in order) + " } } }"
    groups = libparse.parse(text).one("cell", "c").one("pin", "X").find("timing")
    wanted = frozenset({("A0", 0), ("A1", 1)})
    picked = compare.related(groups, "S0", wanted)
    assert len(picked) == 1 and compare.literals(picked[0].attributes["when"]) == wanted
    assert len(compare.related(groups, "S0")) == 2


def test_related_with_an_unmatched_when_finds_nothing():
    text = ('library (case) { cell (c) { pin (X) { timing () { related_pin : "S0"; when : "A0&!A1"; } '
            'timing () { related_pin : "S0"; } } } }')
    groups = libparse.parse(text).one("cell", "c").one("pin", "X").find("timing")
    assert compare.related(groups, "S0", frozenset({("A0", 0), ("A1", 1)})) == []
