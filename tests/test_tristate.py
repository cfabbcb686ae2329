# ----------------------------------------------------------------------------
# test_tristate.py  three-state disable decks and the total-load axis
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from char import decks, libparse, liberty, midpoints
from char.decks import CharError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
GRADED = CASES / "tbuf_graded.spice"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
DISABLE = {"pin": "OE", "output": "Z", "sense": "negative_unate", "type": "three_state_disable",
           "data": "A", "settle_ns": 0.3}
PORTS = ["A", "OE", "Z", "VDD", "VSS"]


def disabled(points, netlist=GRADED, folder=None):
    deck = decks.disable_deck("bf_tbuf", netlist.resolve(), CORNER, DISABLE, {}, PORTS, None, points)
    return deck, decks.run_deck(folder, deck)


# --- stand-in whose drive follows the enable ------------------------------------
# OE falls linearly over T = 0.3 ns / 0.6 = 0.5 ns, reaching 50 % at T/2. The
# pull-up's conductance falls as 1 - t/T, so it is at 80 %, 20 % and 10 % at
# 0.2 T, 0.8 T and 0.9 T; the pull-down's falls as (1 - t/T)^2, which reaches
# them at (1 - 0.894) T, (1 - 0.447) T and (1 - 0.316) T. On paper:
#   cell_fall        0.4 T               = 0.2000 ns
#   fall_transition  0.6 T               = 0.3000 ns
#   cell_rise        (0.6838 - 0.5) T    = 0.0919 ns
#   rise_transition  (0.8944 - 0.4472) T = 0.2236 ns
# The kick of OE through c_kick is the same in both copies and drops out.

RAMP_NS = 0.3 / 0.6
HAND_NS = {"cell_fall": 0.4 * RAMP_NS, "fall_transition": 0.6 * RAMP_NS,
           "cell_rise": (1 - math.sqrt(0.1) - 0.5) * RAMP_NS,
           "rise_transition": (math.sqrt(0.8) - math.sqrt(0.2)) * RAMP_NS}
SWAPPED = {"cell_fall": "cell_rise", "cell_rise": "cell_fall",
           "fall_transition": "rise_transition", "rise_transition": "fall_transition"}


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    _, lines = disabled([(0, 0, 0.3, 0.001)], folder=tmp_path_factory.mktemp("graded") / "run")
    return decks.parse_disable(lines, {"slew_ns": [0.3], "load_pf": [0.001]}, "stand-in")


@pytest.mark.parametrize("kind", list(HAND_NS))
def test_disable_tables_match_the_drive_by_hand(graded, kind):
    assert graded[kind][0][0] == pytest.approx(HAND_NS[kind], rel=0.02)
    assert graded[kind][0][0] != pytest.approx(HAND_NS[SWAPPED[kind]], rel=0.02)


def test_disable_tables_hold_no_load(tmp_path):
    deck, lines = disabled([(0, 0, 0.0186, 0.001), (0, 1, 0.0186, 0.3)], folder=tmp_path / "run")
    assert not any(line.startswith("C") for line in deck.split("\n"))
    light = [line.split()[3:] for line in lines if line.split()[2] == "0"]
    heavy = [line.split()[3:] for line in lines if line.split()[2] == "1"]
    assert light == heavy


def test_disable_deck_runs_each_slew_once_at_a_fine_step():
    points = [(0, 0, 0.0186, 0.001), (0, 1, 0.0186, 0.3), (1, 0, 2.5, 0.001), (1, 1, 2.5, 0.3)]
    deck = decks.disable_deck("bf_tbuf", GRADED.resolve(), CORNER, DISABLE, {}, PORTS, None, points).split("\n")
    runs = [line.split() for line in deck if line.startswith("tran ")]
    assert len(runs) == 4
    assert all(float(run[4].rstrip("n")) <= decks.DISABLE_STEP_NS for run in runs)
    assert sum(line.startswith('echo "OFF') for line in deck) == 8


def test_disable_deck_with_a_missing_cell_fails(tmp_path):
    with pytest.raises(CharError):
        disabled([(0, 0, 0.0186, 0.001)], netlist=tmp_path / "missing.spice", folder=tmp_path / "run")


def test_twin_copy_shares_the_inputs_and_nothing_else():
    # Q and QB shared between the copies put their read gates in series through one Q net
    arc = {"pin": "RWL", "output": "RBL", "type": "three_state_disable", "data": "BL", "settle_ns": 0.3}
    ports = ["WL", "BL", "RWL", "RWLB", "RBL", "Q", "QB", "VDD", "VSS"]
    deck = decks.disable_deck("bf_cfgbit", Path("bf_cfgbit.spice"), CORNER, arc, {"WL": 1}, ports, None,
                              [(0, 0, 0.0186, 0.001)]).split("\n")
    assert sum(line.startswith("BRWLB ") for line in deck) == 1
    first = dict(zip(["X"] + ports, next(line for line in deck if line.startswith("X1 ")).split()))
    second = dict(zip(["X"] + ports, next(line for line in deck if line.startswith("X2 ")).split()))
    assert {port for port in ports if first[port] == second[port]} == {"WL", "BL", "RWL", "RWLB", "VDD", "VSS"}
    assert (first["RBL"], second["RBL"]) == ("above", "below")


# --- total-load axis on the extracted cells -----------------------------------
# A table point of a three-state output at total load C equals ngspice with C
# less the pin's own capacitance outside. Sign-off's arcs check puts the whole of
# C outside, and at the first load point that is told apart from the table.
# This check stands in for those arcs items at the first load point and at
# 12 fF outside, at the fastest, a middle and the slowest slew of every
# three-state arc.

ROOT_LIB = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
THREE_STATE = [(cell, position) for cell, entry in decks.load_table().items()
               if isinstance(entry, dict) and entry.get("three_state")
               for position, arc in enumerate(entry["arcs"])
               if arc["output"] in entry["three_state"] and arc.get("type") != "three_state_disable"]


def light_loads(slews, loads):
    return [(i, j, slews[i], loads[j]) for i in (0, len(slews) // 2, len(slews) - 1)
            for j in (0, min(range(len(loads)), key=lambda k: abs(loads[k] - 0.012)))]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell, position", THREE_STATE)
def test_three_state_table_at_total_load_matches_ngspice(tmp_path, corner, cell, position):
    entry = decks.load_table()[cell]
    arc = entry["arcs"][position]
    found = decks.load_corners()[corner]
    library = ROOT_LIB / f"{liberty.library_name(found)}.lib"
    netlist = (EXTRACTED / f"{cell}.spice").resolve()
    rows = midpoints.compare_arc((cell, entry, found, arc, netlist, tmp_path / "run", library), light_loads)
    assert len(rows) == 24
    missed = [row for row in rows if not row[-1]]
    assert not missed, missed


def test_whole_total_load_outside_is_told_apart(tmp_path):
    """The tbuf A to Z table at total load C against ngspice with C outside, as sign-off places it."""
    entry = decks.load_table()["bf_tbuf"]
    arc = entry["arcs"][0]
    corner = decks.load_corners()["tt"]
    library = libparse.read(ROOT_LIB / f"{liberty.library_name(corner)}.lib")
    tables = {kind: libparse.timing_table(library, "bf_tbuf", "Z", "A", kind, "combinational")
              for kind in midpoints.KINDS}
    slew, total = tables["cell_rise"].index_1[0], tables["cell_rise"].index_2[0]
    netlist = (EXTRACTED / "bf_tbuf.spice").resolve()
    deck = decks.arc_deck("bf_tbuf", netlist, corner, arc, decks.side_states(entry, arc),
                          decks.subckt_ports(netlist, "bf_tbuf"), None, [(0, 0, slew, total)])
    whole = decks.point_values(decks.run_deck(tmp_path / "run", deck)[0], corner, arc, total, "bf_tbuf")[2]
    judged = [midpoints.judge(tables[kind].lookup(slew, total), whole[kind], slew, total, kind, ring=False)[0]
              for kind in midpoints.KINDS]
    assert not all(judged)
