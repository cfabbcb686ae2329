# ----------------------------------------------------------------------------
# test_ring.py  ring period prediction and its calibration
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy
import pytest

from char import calibration, ring
from char.decks import CharError, load_corners

CASES = Path(__file__).with_name("cases")
LINEAR = CASES / "ring_linear.lib"
GARBLED = CASES / "ring_garbled.lib"

INV  = ("lin_inv", "A", "Y")
BUF  = ("lin_buf", "A", "X")
GROW = ("lin_grow", "A", "Y")

PERIOD_TOLERANCE = 1e-6     # ns
WAVE_AGREEMENT   = 0.01


def library(text=None, tmp_path=None):
    if text is None:
        return ring.read(LINEAR)
    path = tmp_path / "ring_case.lib"
    path.write_text(text)
    return ring.read(path)


def edited(*changes):
    text = LINEAR.read_text()
    for old, new in changes:
        assert old in text, f"{old!r} is not in {LINEAR.name}"
        text = text.replace(old, new)
    return text


# --- five-stage case ---------------------------------------------------------
# Five lin_inv stages with 0.001 pF of wire each, worked out on paper from the
# tables of cases/ring_linear.lib (slews r and f are the output transitions).
#
#   load, rising output    0.004 + 0.001 = 0.005 pF    next pin rises
#   load, falling output   0.002 + 0.001 = 0.003 pF    next pin falls
#   r = 0.004 + 0.5 f  + 4 (0.005) = 0.024 + 0.5 f      rising output after a falling input
#   f = 0.002 + 0.25 r + 2 (0.003) = 0.008 + 0.25 r
#   r = 0.028 + 0.125 r, so r = 0.032 ns and f = 0.016 ns
#   cell_rise = 0.010 + 0.5 (0.016)  + 2 (0.005) = 0.028 ns
#   cell_fall = 0.008 + 0.25 (0.032) + 1 (0.003) = 0.019 ns
#   period    = 5 (0.028 + 0.019)                = 0.235 ns
#
# Without the slew iteration, at the 0.02 ns starting slew, the delays are
# 0.030 ns and 0.016 ns and the period 0.230 ns.

HAND_PERIOD = 0.235


def test_five_stage_period_matches_paper():
    prediction = ring.predict(library(), [INV] * 5, wire_pf=0.001)
    assert abs(prediction.period - HAND_PERIOD) < PERIOD_TOLERANCE
    assert prediction.passes > 1
    for stage in prediction.stages:
        assert stage.load == pytest.approx({"rise": 0.005, "fall": 0.003}, abs=1e-12)
        assert stage.input_slew == pytest.approx({"rise": 0.016, "fall": 0.032}, abs=1e-8)
        assert stage.delay == pytest.approx({"rise": 0.028, "fall": 0.019}, abs=1e-8)


def test_doubled_sum_fails_the_case():
    prediction = ring.predict(library(), [INV] * 5, wire_pf=0.001)
    assert abs(2 * prediction.period - HAND_PERIOD) > PERIOD_TOLERANCE
    assert abs(0.230 - HAND_PERIOD) > PERIOD_TOLERANCE


# --- pin capacitance by edge -------------------------------------------------
# Swapped, the loads are 0.003 pF rising and 0.005 pF falling, and on paper
#   r = 0.016 + 0.5 f,  f = 0.012 + 0.25 r,  so r = 0.176/7 ns and f = 0.128/7 ns
#   cell_rise = 0.010 + 0.5 (0.128/7)  + 2 (0.003) = 0.176/7 ns
#   cell_fall = 0.008 + 0.25 (0.176/7) + 1 (0.005) = 0.135/7 ns
#   period    = 5 (0.311/7)                        = 1.555/7 ns

@pytest.mark.parametrize("rise, fall, load_rise, load_fall, period", [
    (0.004, 0.002, 0.005, 0.003, HAND_PERIOD),
    (0.002, 0.004, 0.003, 0.005, 1.555 / 7),
])
def test_each_edge_uses_its_own_capacitance(tmp_path, rise, fall, load_rise, load_fall, period):
    text = edited(("rise_capacitance : 0.004;", f"rise_capacitance : {rise};"),
                  ("fall_capacitance : 0.002;", f"fall_capacitance : {fall};"))
    prediction = ring.predict(library(text, tmp_path), [INV] * 5, wire_pf=0.001)
    assert prediction.stages[0].load == pytest.approx({"rise": load_rise, "fall": load_fall}, abs=1e-12)
    assert abs(prediction.period - period) < PERIOD_TOLERANCE


# With the plain 0.003 pF alone both loads are 0.004 pF, and on paper
#   r = 0.2/7 ns, f = 0.12/7 ns, cell_rise = 0.186/7 ns, cell_fall = 0.134/7 ns
#   period = 5 (0.32/7) = 1.6/7 ns

def test_plain_capacitance_without_edge_values(tmp_path):
    text = edited(("      rise_capacitance : 0.004;\n", ""), ("      fall_capacitance : 0.002;\n", ""))
    prediction = ring.predict(library(text, tmp_path), [INV] * 5, wire_pf=0.001)
    assert prediction.stages[0].load == pytest.approx({"rise": 0.004, "fall": 0.004}, abs=1e-12)
    assert abs(prediction.period - 1.6 / 7) < PERIOD_TOLERANCE


# An output pin with a capacitance of its own (a three-state output) adds it to
# its net as a timer does: 0.001 pF rising and 0.002 pF falling on top of the
# 0.005 and 0.003 pF above. The other edge's figure in its place must fail.

@pytest.mark.parametrize("rise, fall", [(0.001, 0.002), (0.002, 0.001)])
def test_output_pin_capacitance_joins_its_own_load(tmp_path, rise, fall):
    text = edited(("    pin (Y) {\n      direction : output;\n",
                   f"    pin (Y) {{\n      direction : output;\n      three_state : \"0\";\n"
                   f"      rise_capacitance : {rise};\n      fall_capacitance : {fall};\n"))
    stages = ring.predict(library(text, tmp_path), [INV] * 5, wire_pf=0.001).stages
    assert stages[0].load == pytest.approx({"rise": 0.005 + rise, "fall": 0.003 + fall}, abs=1e-12)
    assert stages[0].load != pytest.approx({"rise": 0.005 + fall, "fall": 0.003 + rise}, abs=1e-12)


# --- sense and inversion count -----------------------------------------------

def test_buffer_keeps_the_edge_and_inverter_turns_it():
    prediction = ring.predict(library(), [INV, BUF, BUF])
    inverter, first, second = prediction.stages
    assert first.input_slew == {"rise": inverter.transition["rise"], "fall": inverter.transition["fall"]}
    assert second.input_slew == {"rise": first.transition["rise"], "fall": first.transition["fall"]}
    assert inverter.input_slew == {"rise": second.transition["fall"], "fall": second.transition["rise"]}


def test_two_stages_with_one_inversion_have_a_period():
    assert ring.predict(library(), [INV, BUF]).period > 0


@pytest.mark.parametrize("stages", [[INV] * 4, [INV] * 6, [INV, INV, BUF], [BUF] * 3])
def test_even_inversion_count_is_refused(stages):
    with pytest.raises(ring.RingError, match="even count of inversions"):
        ring.predict(library(), stages)


def test_empty_ring_is_refused():
    with pytest.raises(ring.RingError, match="at least one stage"):
        ring.predict(library(), [])


@pytest.mark.parametrize("sense", ["non_unate", None])
def test_arc_without_unate_sense_is_refused(tmp_path, sense):
    replacement = f"timing_sense : {sense};" if sense else ""
    text = edited(("timing_sense : negative_unate;", replacement))
    with pytest.raises(ring.RingError, match=f"timing_sense {sense}"):
        ring.predict(library(text, tmp_path), [INV] * 5)


# --- slew iteration ----------------------------------------------------------

def test_growing_slews_fail_after_the_pass_count():
    with pytest.raises(ring.RingError, match=rf"did not settle in {ring.PASSES} passes"):
        ring.predict(library(), [GROW] * 3)


def test_too_few_passes_fail():
    needed = ring.predict(library(), [INV] * 5, wire_pf=0.001).passes
    with pytest.raises(ring.RingError, match=rf"did not settle in {needed - 1} passes"):
        ring.predict(library(), [INV] * 5, wire_pf=0.001, passes=needed - 1)


def test_negative_table_value_is_refused():
    with pytest.raises(ring.RingError, match=r"lin_inv A to Y \w+ is -"):
        ring.predict(library(), [INV] * 5, wire_pf=-0.05)


# --- broken libraries --------------------------------------------------------

def test_missing_file_is_named(tmp_path):
    with pytest.raises(ring.RingError, match=r"Liberty file .*nokit\.lib not found"):
        ring.read(tmp_path / "nokit.lib")


def test_garbled_file_is_named():
    with pytest.raises(ring.RingError, match=rf"{re.escape(str(GARBLED))}: unparsed text"):
        ring.read(GARBLED)


def test_garbled_table_is_named(tmp_path):
    text = edited(('"0.017, 0.035"', '"0.017, 0.0x5"'))
    with pytest.raises(ring.RingError, match=r"lin_inv A to Y: not a list of numbers"):
        ring.predict(library(text, tmp_path), [INV] * 5)


@pytest.mark.parametrize("stage, message", [
    (("lin_nand", "A", "Y"), "holds 0 cells named lin_nand"),
    (("lin_inv", "A", "Z"),  "cell lin_inv holds 0 pins named Z"),
    (("lin_inv", "B", "Y"),  "cell lin_inv holds 0 timing arcs from B to Y"),
])
def test_missing_cell_pin_or_arc_is_named(stage, message):
    with pytest.raises(ring.RingError, match=message):
        ring.predict(library(), [stage] * 5)


def test_missing_table_is_named(tmp_path):
    text = LINEAR.read_text()
    start = text.index("        fall_transition (lin) {")
    end = text.index("        }\n", start) + len("        }\n")
    with pytest.raises(ring.RingError, match="lin_inv has 0 fall_transition tables from A to Y"):
        ring.predict(library(text[:start] + text[end:], tmp_path), [INV] * 5)


def test_missing_pin_capacitance_is_named(tmp_path):
    text = edited(("      capacitance : 0.003;\n", ""), ("      rise_capacitance : 0.004;\n", ""),
                  ("      fall_capacitance : 0.002;\n", ""))
    with pytest.raises(ring.RingError, match="lin_inv pin A has no rise_capacitance and no capacitance"):
        ring.predict(library(text, tmp_path), [INV] * 5)


# --- command line ------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_command_line_prints_the_committed_prediction(capsys, corner):
    ring.main(["--corner", corner, "--stages", "5"])
    printed = re.search(r"^period_ns\s+(\S+)$", capsys.readouterr().out, re.M)
    assert printed, "no period_ns line"
    expected = ring.predict(ring.read(ring.corner_library(corner)), ring.inverter_ring(5)).period
    assert float(printed[1]) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("arguments, message", [
    (["--stages", "4"],        "even count of inversions"),
    (["--corner", "nokit"],    "corner nokit is not one of tt, ss"),
    (["--lib", "nokit.lib"],   "Liberty file nokit.lib not found"),
])
def test_command_line_failures_exit_with_the_reason(arguments, message):
    with pytest.raises(SystemExit) as stop:
        ring.main(arguments)
    assert message in str(stop.value)


# --- calibration deck --------------------------------------------------------

def test_calibration_deck_starts_from_one_node():
    netlist = calibration.ROOT / "build" / "extracted" / "bf_inv_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found; run make extract")
    deck = calibration.ring_deck(netlist, load_corners()["tt"], 5, 6.0)
    assert re.findall(r"^X\d .* bf_inv_1$", deck, re.M) == [
        "X0 n0 n1 vdd vss bf_inv_1", "X1 n1 n2 vdd vss bf_inv_1", "X2 n2 n3 vdd vss bf_inv_1",
        "X3 n3 n4 vdd vss bf_inv_1", "X4 n4 n0 vdd vss bf_inv_1"]
    assert re.findall(r"^\.ic .*$", deck, re.M) == [".ic v(n0)=0"]
    assert "set num_threads=1" in deck
    assert "rise=6" in deck and "rise=11" in deck


def test_window_without_enough_cycles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "WINDOW", 3)
    with pytest.raises(CharError, match="ngspice failed"):
        calibration.calibrate("tt", work=tmp_path)


def test_calibration_needs_the_extracted_netlist(tmp_path):
    with pytest.raises(CharError, match="bf_inv_1.spice not found"):
        calibration.calibrate("tt", extracted=tmp_path, work=tmp_path / "run")


# --- ngspice period against the waveform -------------------------------------

def crossings(time, wave, level, rising):
    above = wave > level
    steps = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    t0, t1 = time[steps], time[steps + 1]
    v0, v1 = wave[steps], wave[steps + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def test_ngspice_period_matches_the_waveform(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    result = calibration.calibrate("tt", work=tmp_path)
    vdd = load_corners()["tt"]["vdd"]

    data = numpy.loadtxt(result.folder / calibration.WAVES, ndmin=2)
    assert data.shape[1] == 2, f"{calibration.WAVES} has {data.shape[1]} columns, not time and v(n0)"
    time, wave = data[:, 0], data[:, 1]

    # the same cycles, from rising and from falling edges
    skip, cycles = calibration.SKIP, calibration.CYCLES
    rises = crossings(time, wave, vdd / 2, True)
    assert rises.size > skip + cycles, f"{rises.size} rising edges in the window"
    falls = crossings(time, wave, vdd / 2, False)
    falls = falls[falls > rises[skip]]
    assert falls.size > cycles, f"{falls.size} falling edges after the skipped cycles"
    by_rise = numpy.diff(rises[skip:skip + cycles + 1]) * 1e9
    by_fall = numpy.diff(falls[:cycles + 1]) * 1e9

    for periods in (by_rise, by_fall):
        assert abs(periods.mean() - result.simulated) < WAVE_AGREEMENT * periods.mean()
        assert periods.max() - periods.min() < WAVE_AGREEMENT * periods.mean()

    # full swing over the measured cycles
    window = (time >= rises[skip]) & (time <= rises[skip + cycles])
    assert wave[window].max() > 0.9 * vdd and wave[window].min() < 0.1 * vdd

    expected = ring.predict(ring.read(ring.corner_library("tt")), ring.inverter_ring(5)).period
    assert result.predicted == expected


# --- calibration judgement ---------------------------------------------------
# The error is (Liberty - ngspice) / ngspice; 2.5 % of 1.0 ns is 0.025 ns.

def calibrated(corner, predicted):
    return calibration.Calibration(corner, 1.0, predicted, Path("work"))


@pytest.mark.parametrize("predicted, misses", [
    (1.0249, False), (1.0251, True), (0.9751, False), (0.9749, True)])
def test_calibration_share_just_past_fails_both_signs(predicted, misses):
    unlisted, stale = calibration.judge([calibrated("tt", predicted)], {})
    assert unlisted == (["tt"] if misses else [])
    assert stale == []


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_listed_miss_passes_and_other_corner_still_fails(order):
    results = [calibrated(order[0], 1.03), calibrated(order[1], 0.96)]
    unlisted, stale = calibration.judge(results, {order[0]: "ramp bias"})
    assert unlisted == [order[1]] and stale == []


def test_listed_corner_that_no_longer_misses_is_stale():
    unlisted, stale = calibration.judge([calibrated("tt", 1.01)], {"tt": "ramp bias"})
    assert unlisted == [] and stale == ["tt"]


def test_listed_corner_that_was_not_run_is_stale():
    unlisted, stale = calibration.judge([calibrated("tt", 1.01)], {"ff": "not run"})
    assert stale == ["ff"]


def test_calibration_with_an_unreadable_pending_list_fails(tmp_path):
    (tmp_path / "pending").write_text("project:calibration:tt\n")
    with pytest.raises(SystemExit, match="has no reason"):
        calibration.main(["tt", "--pending", str(tmp_path / "pending"), "--work", str(tmp_path / "w")])
    with pytest.raises(SystemExit, match="not found"):
        calibration.main(["tt", "--pending", str(tmp_path / "missing"), "--work", str(tmp_path / "w")])


def test_output_with_one_edge_capacitance_alone_fails(tmp_path):
    text = edited(("    pin (Y) {\n      direction : output;\n",
                   "    pin (Y) {\n      direction : output;\n      three_state : \"0\";\n"
                   "      rise_capacitance : 0.001;\n"))
    with pytest.raises(ring.RingError, match="no fall_capacitance and no capacitance"):
        ring.predict(library(text, tmp_path), [INV] * 5, wire_pf=0.001)
