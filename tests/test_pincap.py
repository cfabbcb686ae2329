# ----------------------------------------------------------------------------
# test_pincap.py  pin capacitance study: methods, parsers and Liberty copies
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

from char.decks import CharError, load_corners, load_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
SPEC = importlib.util.spec_from_file_location("pincap_run", ROOT / "study" / "pincap" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


# --- a plain capacitor -----------------------------------------------------------
# Every method gives a linear capacitor's own value, 3 fF, on both edges.

def test_every_method_finds_a_plain_capacitor(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "pin_linear.spice", extracted / "bf_buf_1.spice")
    shutil.copy(ROOT / "build" / "extracted" / "bf_inv_1.spice", extracted / "bf_inv_1.spice")
    entry = load_table()["bf_buf_1"]
    _, _, _, found = run.measure(("bf_buf_1", entry, load_corners()["tt"], "A", extracted, tmp_path / "work"))
    for method in ("swing", "half", "matched"):
        for edge in ("rise", "fall"):
            assert found[method][edge] == pytest.approx(0.003, rel=0.01), (method, edge)


# --- charge lines ------------------------------------------------------------------

def test_charge_line_in_pf():
    found = run.parse_charge(["CHARGE -3.6e-15 2.4e-15 -1.8e-15 1.2e-15"], 1.2, "case")
    assert found["swing"] == pytest.approx({"rise": 0.003, "fall": 0.002})
    assert found["half"] == pytest.approx({"rise": 0.003, "fall": 0.002})


@pytest.mark.parametrize("lines", [[], ["CHARGE 1e-15 1e-15 1e-15"], ["CAP 1e-15 1e-15 1e-15 1e-15"],
                                   ["CHARGE 1e-15 x 1e-15 1e-15"], ["CHARGE 1 1 1 1", "CHARGE 1 1 1 1"]])
def test_garbled_charge_fails(lines):
    with pytest.raises(CharError):
        run.parse_charge(lines, 1.2, "case")


# --- delay-matched sweep ---------------------------------------------------------------
# The twin's delay grows 10 ps a fF on a rising pin and 6 ps a fF on a falling one.
# The pin's own delays fall on 2 fF and 3 fF, so the other order gives them swapped.

def sweep_lines(pin_rise_ff, pin_fall_ff):
    lines = []
    for step, load in enumerate(run.SWEEP_PF):
        ff = load * 1e3
        lines.append(f"SWEEP {step} {(20 + 10 * pin_rise_ff) * 1e-12:.6g} {(30 + 6 * pin_fall_ff) * 1e-12:.6g} "
                     f"{(20 + 10 * ff) * 1e-12:.6g} {(30 + 6 * ff) * 1e-12:.6g}")
    return lines


@pytest.mark.parametrize("rise, fall", [(2.0, 3.0), (3.0, 2.0)])
def test_matched_capacitance_by_edge(rise, fall):
    found = run.parse_matched(sweep_lines(rise, fall), "case")
    assert found == pytest.approx({"rise": rise * 1e-3, "fall": fall * 1e-3}, rel=1e-4)


def test_delay_outside_the_sweep_fails():
    with pytest.raises(CharError, match="outside the sweep"):
        run.parse_matched(sweep_lines(40.0, 2.0), "case")


@pytest.mark.parametrize("lines", [
    sweep_lines(2.0, 3.0)[:-1],
    [line.replace("SWEEP 3 ", "SWEEP 4 ") for line in sweep_lines(2.0, 3.0)],
    [line if number else "SWEEP 0 x 1 1 1" for number, line in enumerate(sweep_lines(2.0, 3.0))],
])
def test_garbled_sweep_fails(lines):
    with pytest.raises(CharError):
        run.parse_matched(lines, "case")


# --- Liberty copies -------------------------------------------------------------------

LIBERTY = """library (case) {
  cell (bf_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
    }
  }
}
"""


def test_capacitance_lines_replaced():
    text = run.replaced_capacitance(LIBERTY, {"bf_inv_1": {"A": {"rise": 0.002, "fall": 0.0018}}})
    assert "      capacitance : 0.0019;" in text
    assert "      rise_capacitance : 0.002;" in text and "      fall_capacitance : 0.0018;" in text


def test_missing_pin_capacitance_fails():
    with pytest.raises(CharError, match="not found"):
        run.replaced_capacitance(LIBERTY, {"bf_inv_1": {"B": {"rise": 0.002, "fall": 0.002}}})


# --- bounded method ------------------------------------------------------------------
# 1.35 fF of charge over swing bounds the delay-matched value at 1.0 fF.

@pytest.mark.parametrize("matched, swing, expected", [
    ({"rise": 0.0009, "fall": 0.0011}, {"rise": 0.00135, "fall": 0.00135}, {"rise": 0.001, "fall": 0.0011}),
    ({"rise": 0.0011, "fall": 0.0009}, {"rise": 0.00135, "fall": 0.00135}, {"rise": 0.0011, "fall": 0.001}),
])
def test_bounded_takes_the_larger_of_each_edge(matched, swing, expected):
    assert run.bounded(matched, swing) == pytest.approx(expected)
