# ----------------------------------------------------------------------------
# test_verilog.py  specify delay writer tests
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from char import libparse, verilog
from char.verilog import SpecifyError

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "cells"
LIBERTY = ROOT / "lib" / "bf_slices_tt_1p20V_25C.lib"
INVERTER = (MODELS / "bf_inv_1.v").read_text()
PATH_DELAY = re.compile(r"^\s*\((?:posedge )?(\w+) => \(?(\w+)(?: : \w+\))?\) = \(([-\d., ]+)\);", re.M)


def block_of(text):
    start = text.index(f"  {verilog.MARK}\n")
    end = text.index("  endspecify\n") + len("  endspecify\n")
    return text[start:end]


# --- nearest grid point ------------------------------------------------------
# Values below are exact in binary, so the ties are exact.

@pytest.mark.parametrize("index, value, position", [
    ([1.0, 3.0],      2.0,   0),
    ([0.25, 0.75],    0.5,   0),
    ([0.5, 1.0, 1.5], 1.25,  1),
    ([1.0, 3.0],      1.75,  0),
    ([1.0, 3.0],      2.25,  1),
    ([0.5, 1.0, 1.5], 1.375, 2),
    ([0.5, 1.0, 1.5], 1.125, 1),
    ([1.0, 3.0],      -5.0,  0),
    ([1.0, 3.0],      9.0,   1),
])
def test_nearest(index, value, position):
    assert verilog.nearest(index, value) == position


# --- rewrite -----------------------------------------------------------------

NEW_BLOCK = verilog.specify_block([("A", "Y", (0.1, 0.25))])


def test_rewrite_replaces_block():
    old = block_of(INVERTER)
    text = verilog.rewrite(INVERTER, NEW_BLOCK)
    assert text == INVERTER.replace(old, NEW_BLOCK)
    assert "(A => Y) = (0.1000, 0.2500);" in text
    assert text.count("endspecify") == 1


@pytest.mark.parametrize("gap", ["\n", ""], ids=["blank line", "no blank line"])
def test_rewrite_inserts_block(gap):
    block = block_of(INVERTER)
    bare = INVERTER.replace("\n" + block, gap)
    assert "specify" not in bare
    assert verilog.rewrite(bare, block) == INVERTER


def test_rewrite_without_endmodule_fails():
    bare = INVERTER.replace("\n" + block_of(INVERTER), "").replace("endmodule\n", "")
    with pytest.raises(SpecifyError):
        verilog.rewrite(bare, NEW_BLOCK)


def test_rewrite_two_modules_fails():
    bare = INVERTER.replace("\n" + block_of(INVERTER), "")
    with pytest.raises(SpecifyError):
        verilog.rewrite(bare + bare.replace("bf_inv_1", "bf_inv_2"), NEW_BLOCK)


def test_rewrite_two_modules_with_block_fails():
    with pytest.raises(SpecifyError):
        verilog.rewrite(INVERTER + INVERTER.replace("bf_inv_1", "bf_inv_2"), NEW_BLOCK)


def test_rewrite_unmarked_block_not_doubled():
    unmarked = INVERTER.replace(f"  {verilog.MARK}\n", "")
    text = verilog.rewrite(unmarked, NEW_BLOCK)
    assert text.count("endspecify") == 1


# --- committed models --------------------------------------------------------

def test_committed_delays_match_liberty():
    library = libparse.read(LIBERTY)
    expected = {}
    for cell in library.find("cell"):
        expected.setdefault(cell.args[0], {})
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                related = timing.attributes["related_pin"]
                kind = timing.attributes.get("timing_type", "combinational")
                if kind in verilog.CHECKS:
                    continue
                rise = libparse.timing_table(library, cell.args[0], pin.args[0], related, "cell_rise", kind)
                fall = libparse.timing_table(library, cell.args[0], pin.args[0], related, "cell_fall", kind)
                i = min(range(len(rise.index_1)), key=lambda k: abs(rise.index_1[k] - 0.02))
                j = min(range(len(rise.index_2)), key=lambda k: abs(rise.index_2[k] - 0.005))
                assert (fall.index_1, fall.index_2) == (rise.index_1, rise.index_2)
                expected[cell.args[0]].setdefault((related, pin.args[0]), {})[kind] = (
                    rise.values[i][j], fall.values[i][j])

    assert expected["bf_inv_1"] and expected["bf_dlyasym"]
    for cell, arcs in expected.items():
        model = MODELS / f"{cell}.v"
        assert model.is_file(), f"{model} not found"
        found = {}
        for related, output, values in PATH_DELAY.findall(model.read_text()):
            found[(related, output)] = tuple(float(value) for value in values.split(","))
        assert found.keys() == arcs.keys(), cell
        for arc, kinds in arcs.items():
            if "combinational" in kinds:
                wanted = kinds["combinational"]
            elif "rising_edge" in kinds:
                wanted = kinds["rising_edge"]
            else:
                (enable_rise, enable_fall) = kinds["three_state_enable"]
                (disable_rise, disable_fall) = kinds["three_state_disable"]
                wanted = (enable_rise, enable_fall, disable_rise, enable_rise, disable_fall, enable_fall)
            assert found[arc] == tuple(pytest.approx(value, abs=5e-5) for value in wanted), f"{cell} {arc}"

# --- three-state paths -------------------------------------------------------

def test_three_state_path_has_six_delays():
    block = verilog.specify_block([("OE", "Z", (0.1, 0.2, 0.3, 0.1, 0.4, 0.2))])
    assert "(OE => Z) = (0.1000, 0.2000, 0.3000, 0.1000, 0.4000, 0.2000);" in block


# --- latch checks --------------------------------------------------------------

LATCH_LIB = """library (latch) {
  lu_table_template (c) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1"); index_2 ("0.02, 0.1"); }
  lu_table_template (p) { variable_1 : constrained_pin_transition; index_1 ("0.02, 0.1"); }
  cell (l) {
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (D) {
      timing () { related_pin : "G"; timing_type : setup_falling;
        rise_constraint (c) { values ("0.04, 0.05", "0.06, 0.07"); }
        fall_constraint (c) { values ("0.08, 0.09", "0.10, 0.11"); } }
      timing () { related_pin : "G"; timing_type : hold_falling;
        rise_constraint (c) { values ("-0.05, -0.06", "-0.07, -0.08"); }
        fall_constraint (c) { values ("-0.01, -0.02", "-0.03, -0.04"); } }
    }
    pin (G) {
      timing () { related_pin : "G"; timing_type : min_pulse_width;
        rise_constraint (p) { values ("0.09, 0.12"); } }
    }
  }
}
"""


def test_latch_checks_take_the_larger_edge():
    found = verilog.checks(libparse.parse(LATCH_LIB), "l")
    assert ("setuphold", "D", "G", 0.08, -0.01) in found
    assert ("width", "G", 0.09) in found


def test_setup_without_hold_fails():
    text = LATCH_LIB[:LATCH_LIB.index("      timing () { related_pin : \"G\"; timing_type : hold_falling;")]
    text += "    }\n  }\n}\n"
    with pytest.raises(SpecifyError, match="setup without hold"):
        verilog.checks(libparse.parse(text), "l")


def test_latch_checks_written_as_setuphold_and_width():
    block = verilog.specify_block([], [("setuphold", "D", "G", 0.08, -0.01), ("width", "G", 0.09)])
    assert "$setuphold(negedge G, D, 0.0800, -0.0100);" in block
    assert "$width(posedge G, 0.0900);" in block
