# ----------------------------------------------------------------------------
# test_sequential.py  latch constraint search tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import decks, sequential
from char.decks import CharError


# --- result lines ------------------------------------------------------------

def test_results_fill_the_table_and_count_trials():
    lines = ["RESULT 0 0 0.1 10", "RESULT 0 1 0.12 17", "RESULT 1 0 0.2 24", "RESULT 1 1 0.25 31"]
    table, trials = sequential.parse_constraints(lines, (2, 2), "case")
    assert table == [[0.1, 0.12], [0.2, 0.25]]
    assert trials == 31


@pytest.mark.parametrize("lines", [
    [],
    ["RESULT 0 0 0.1 10"],
    ["RESULT 0 0 0.1 10", "RESULT 0 1 0.1 10", "RESULT 1 0 0.1 10"],
    ["RESULT 0 0 0.1 10", "RESULT 0 1 0.1", "RESULT 1 0 0.1 10", "RESULT 1 1 0.1 10"],
    ["RESULT 0 0 0.1 10", "RESULT 0 1 x 10", "RESULT 1 0 0.1 10", "RESULT 1 1 0.1 10"],
    ["RESULT 0 0 0.1 10", "RESULT 0 2 0.1 10", "RESULT 1 0 0.1 10", "RESULT 1 1 0.1 10"],
    ["RESULT 0 0 0.1 10", "RESULT 0 0 0.1 10", "RESULT 1 0 0.1 10", "RESULT 1 1 0.1 10"],
    ["RESULT 0 0 0.1 10", "END 0 1 0.1 10", "RESULT 1 0 0.1 10", "RESULT 1 1 0.1 10"],
    ["RESULT 0 0 0.1 10", "RESULT 0 1 nan 10", "RESULT 1 0 0.1 10", "RESULT 1 1 0.1 10"],
])
def test_garbled_or_missing_results_fail(lines):
    with pytest.raises(CharError):
        sequential.parse_constraints(lines, (2, 2), "case")


def test_point_without_a_pass_fails():
    lines = ["RESULT 0 0 0.1 10", f"RESULT 0 1 {sequential.NO_PASS:g} 30"]
    with pytest.raises(CharError, match="no pass"):
        sequential.parse_constraints(lines, (1, 2), "case")


def test_unknown_trial_refused():
    with pytest.raises(CharError):
        sequential.trial_lines("recovery", 1, 0.05, 0.05, 1.2, 0.002)


# --- search in ngspice --------------------------------------------------------
# The stand-in latch samples BL through a 100 ps line, so its setup is 0.1 ns
# and its hold -0.1 ns at every slew. The search ends on the passing side,
# within one bisection step of the threshold.

LATCH = {"enable": "WL", "data": "BL", "output": "Q", "side": {"RWL": 0}}
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
STAND_IN = Path(__file__).with_name("cases") / "latch_delayed.spice"
INDEX = {"data_ns": [0.0186, 0.5], "enable_ns": [0.0186, 0.08]}
FIRST_STEP = (sequential.SEARCH_NS[1] - sequential.SEARCH_NS[0]) / 2 ** sequential.BISECTION_STEPS
SEEDED_STEP = 2 * sequential.SEED_SPAN_NS / 2 ** sequential.SEEDED_STEPS
TIME_STEP = 0.004      # the stand-in's switch acts at the time step nearest its threshold


def search(tmp_path, kind, value):
    entry = {"latch": LATCH, "constraint_index": INDEX}
    result = sequential.job_constraint(("bf_cfgbit", entry, CORNER, kind, value, STAND_IN.resolve(),
                                        tmp_path / f"{kind}_{value}"))
    return result[4]


@pytest.mark.parametrize("kind, value, threshold", [("setup", 1, 0.1), ("setup", 0, 0.1),
                                                    ("hold", 1, -0.1), ("hold", 0, -0.1)])
def test_search_finds_the_stand_in_threshold(tmp_path, kind, value, threshold):
    table = search(tmp_path, kind, value)
    assert table[0][0] == pytest.approx(threshold + FIRST_STEP / 2, abs=FIRST_STEP / 2 + TIME_STEP)
    for row in table:
        for found in row:
            assert threshold - TIME_STEP <= found <= threshold + SEEDED_STEP + TIME_STEP


def test_missed_seed_window_falls_back_to_the_whole_window(tmp_path, monkeypatch):
    # a window that lies wholly below the seed can never hold the threshold
    monkeypatch.setattr(sequential, "SEED_SPAN_NS", -0.05)
    table = search(tmp_path, "setup", 1)
    for row in table:
        for found in row:
            assert found == pytest.approx(0.1 + FIRST_STEP / 2, abs=FIRST_STEP / 2 + TIME_STEP)


# --- search on its own ---------------------------------------------------------
# A trial that passes from a fixed offset on, with no circuit behind it, shows
# where the search goes: out of a seed window that holds no threshold on either
# side, past the first window as far as its limits, and no further.

def searched_alone(tmp_path, threshold, window=(-0.3, 0.7), seed=None, limits=None, floor_passes=False):
    # a trial below the lowest limit writes a line that the parser refuses
    lowest = (limits or window)[0]
    trial = [f"let passed = offset ge {threshold}", "let trials = trials + 1",
             f"if offset lt {lowest - 1e-6}", '  echo "BELOW $&offset" >> points.txt', "end"]
    lines = ["* search alone", "V1 a 0 0", "R1 a 0 1", ".control", "op", "let trials = 0"]
    if seed is not None:
        lines.append(f"let seed = {seed}")
    lines += sequential.search_lines(trial, 0, 0, window, "seed" if seed is not None else None, limits,
                                     floor_passes)
    lines += [".endc", ".end"]
    table, _ = sequential.parse_constraints(decks.run_deck(tmp_path / "alone", "\n".join(lines) + "\n"),
                                            (1, 1), "alone")
    return table[0][0]


@pytest.mark.parametrize("seed", [0.1, 0.45, -0.25])
def test_seed_window_without_a_threshold_falls_back_to_the_whole_window(tmp_path, seed):
    # 0.45 puts the seed window wholly above the threshold, -0.25 wholly below it
    found = searched_alone(tmp_path, 0.1, seed=seed)
    step = SEEDED_STEP if seed == 0.1 else FIRST_STEP
    assert 0.1 <= found <= 0.1 + step


@pytest.mark.parametrize("threshold", [-0.55, -1.6, 1.2, 2.9])
def test_search_moves_past_its_window_within_its_limits(tmp_path, threshold):
    found = searched_alone(tmp_path, threshold, limits=(-2.0, 3.0))
    assert threshold <= found <= threshold + FIRST_STEP


@pytest.mark.parametrize("threshold, message", [(-2.1, "undecided"), (3.1, "no pass"),
                                                (-0.31, "undecided"), (0.71, "no pass")])
def test_need_past_the_limits_fails(tmp_path, threshold, message):
    limits = (-2.0, 3.0) if abs(threshold) > 1 else None
    with pytest.raises(CharError, match=message):
        searched_alone(tmp_path, threshold, limits=limits)


@pytest.mark.parametrize("seed", [0.0, 0.15, 0.3])
def test_seeded_pulse_tries_nothing_narrower_than_its_floor(tmp_path, seed):
    # the neighbour's pulse was narrower, so the seed window reaches below this floor
    found = searched_alone(tmp_path, 0.25, window=(0.2, 1.2), seed=seed, limits=(0.2, 3.0), floor_passes=True)
    assert 0.25 <= found <= 0.25 + FIRST_STEP


def test_pulse_passing_at_its_floor_is_its_floor(tmp_path):
    assert searched_alone(tmp_path, -1.0, window=(0.2, 1.2), limits=(0.2, 3.0), floor_passes=True) == 0.2


def test_limits_reach_the_ramps_of_a_trial():
    ramps = (2.5 + 0.0186) / (sequential.SLEW_HIGH - sequential.SLEW_LOW)
    assert sequential.search_limits("hold", (-0.3, 0.7), 2.5, 0.0186) == pytest.approx((-0.3 - ramps, 0.7 + ramps))
    assert sequential.search_limits("setup", (-0.3, 0.7), 0.0186, 2.5) == pytest.approx((-0.3 - ramps, 0.7 + ramps))
    assert sequential.search_limits("pulse", (0.2, 1.2), 0.02, 2.5)[0] == 0.2


def test_pulse_is_never_narrower_than_its_edges(tmp_path):
    table = search(tmp_path, "pulse", 1)
    ramps = [slew / (sequential.SLEW_HIGH - sequential.SLEW_LOW) for slew in INDEX["enable_ns"]]
    assert table[0] == pytest.approx([1.01 * ramp for ramp in ramps], rel=1e-3)


# --- judging at half the supply -----------------------------------------------
# A stand-in whose Q sits at a fixed level passes every trial or none, so the
# search passes across its whole reach, which leaves the need undecided, or
# finds no pass.

def stuck(tmp_path, level):
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(".subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS\n"
                       f"VQ Q 0 {level}\nRQB QB 0 1t\nRRBL RBL 0 1t\n.ends bf_cfgbit\n")
    return netlist.resolve()


@pytest.mark.parametrize("value, level, passes", [(1, 0.61, True), (1, 0.59, False),
                                                  (0, 0.59, True), (0, 0.61, False)])
def test_trial_judged_at_half_the_supply(tmp_path, value, level, passes):
    entry = {"latch": LATCH, "constraint_index": {"data_ns": [0.0186], "enable_ns": [0.0186]}}
    arguments = ("bf_cfgbit", entry, CORNER, "setup", value, stuck(tmp_path, level), tmp_path / "run")
    with pytest.raises(CharError, match="undecided" if passes else "no pass"):
        sequential.job_constraint(arguments)


# --- read line during a write --------------------------------------------------
# Sign-off's arcs check also writes bf_cfgbit with RWL high, where the read gate
# hangs RBL on Q, and loads RBL with the first point of its total-load axis.
# The search finds the same setup and pulse width with the read gate open and
# RBL loaded as with it closed, which stands in for those items.

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "bf_cfgbit.spice"


def searched(tmp_path, corner, kind, index, side, rbl_ff=None):
    entry = decks.load_table()["bf_cfgbit"]
    netlist = EXTRACTED.resolve()
    deck = sequential.constraint_deck("bf_cfgbit", netlist, decks.load_corners()[corner], entry["latch"], side,
                                      decks.subckt_ports(netlist, "bf_cfgbit"), kind, 1, index)
    if rbl_ff is not None:
        deck = deck.replace("\n.control", f"\nCRBL rbl 0 {rbl_ff}f\n.control", 1)
    folder = tmp_path / f"{corner}_{kind}_{side['RWL']}_{rbl_ff}"
    table, _ = sequential.parse_constraints(decks.run_deck(folder, deck), (1, 1), folder)
    return table[0][0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind, index", [
    ("pulse", {"data_ns": [sequential.FAST_NS], "enable_ns": [0.0186]}),
    ("setup", {"data_ns": [0.08], "enable_ns": [0.0186]}),
])
def test_open_read_gate_leaves_the_constraint(tmp_path, corner, kind, index):
    closed = searched(tmp_path, corner, kind, index, {"RWL": 0})
    for rbl_ff in (1.0, 4.1):
        assert searched(tmp_path, corner, kind, index, {"RWL": 1}, rbl_ff) == pytest.approx(closed, abs=1e-6)


# --- load on the storage loop ---------------------------------------------------
# QB is a node of the bit's storage loop. Its load slows the write, so setup
# and pulse width are searched with it loaded and hold with it unloaded.

@pytest.mark.parametrize("kind, loaded", [("setup", True), ("pulse", True), ("hold", False)])
def test_loop_output_loaded_where_a_slow_write_is_the_worse(kind, loaded):
    entry = decks.load_table()["bf_cfgbit"]
    ports = ["WL", "BL", "RWL", "RWLB", "RBL", "Q", "QB", "VDD", "VSS"]
    deck = sequential.constraint_deck("bf_cfgbit", Path("bf_cfgbit.spice"), CORNER, entry["latch"], {"RWL": 0},
                                      ports, kind, 1, {"data_ns": [0.0186], "enable_ns": [0.0186]})
    assert ("CL_QB qb 0 0.005p" in deck.split("\n")) is loaded
    assert "CL out 0 0.005p" in deck.split("\n")
