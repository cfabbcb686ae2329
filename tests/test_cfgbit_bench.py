# ----------------------------------------------------------------------------
# test_cfgbit_bench.py  retention, write, read and kick benches of bf_cfgbit
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cfgbit.sp"
CASES = Path(__file__).with_name("cases")
EXTRACTED = ROOT / "build" / "extracted" / "bf_cfgbit.spice"
DRIVER = ROOT / "build" / "extracted" / "bf_buf_1.spice"
LIMITS = ROOT / "signoff" / "slices.limits.toml"
CONFIGURATION = ROOT / "signoff" / "slices.toml"

KIT = "ihp-sg13g2"
HOLD = 10e-6
CAPACITANCE = 10e-15
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|warning from checkvalid", re.I)


def limit():
    table = tomllib.loads(LIMITS.read_text())
    return next(row for row in table["spec"] if row["name"] == "cfgbit_retention")["max"]


def project_limit(name):
    table = tomllib.loads(CONFIGURATION.read_text())
    return next(row for row in table["spec"] if row["name"] == name)["max"]


def simulate(folder, cell, params=(), waves=False, deck=DECK, cells=()):
    """Figures and errors of a deck run at tt on the stand-in or extracted cell.

    waves is False, True for the stored node alone, or a list of vectors to
    write to waves.txt; cells are further netlists that the deck instantiates.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the kit's start-up file {spiceinit} is missing")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    lines = ["* cfgbit bench", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
             f'.include "{cell}"', *(f'.include "{other}"' for other in cells), f'.include "{deck}"', *params]
    if waves:
        vectors = ["v(xdut.S)"] if waves is True else list(waves)
        lines += [".control", f"wrdata waves.txt {' '.join(vectors)}", ".endc"]
    (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))
    environment = os.environ | {"PDK_ROOT": str(pdk_root), "PDK": KIT, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    figures = {match[1].lower(): float(match[2]) for match in map(VALUE.match, done.stdout.split("\n"))
               if match and re.fullmatch(r"[-+0-9.eE]+", match[2])}
    errors = [line for line in text.split("\n") if ERROR.search(line)]
    return done.returncode, figures, errors


def leak_for(droop_mv):
    """Leak conductance that moves a 10 fF node droop_mv over the hold, from 1.2 V away."""
    return -CAPACITANCE / HOLD * math.log(1 - droop_mv / 1200)


# --- the droop figure against the limit -----------------------------------------

@pytest.mark.parametrize("droop_mv", [0.9 * 10, 1.1 * 10])
def test_droop_either_side_of_the_limit(tmp_path, droop_mv):
    assert limit() == 10
    code, figures, errors = simulate(tmp_path / "run", CASES / "cfgbit_leaky.spice",
                                     [f".param g_leak={leak_for(droop_mv):.6g}"])
    assert code == 0 and not errors, errors[:2]
    assert figures["droop_mv"] == pytest.approx(droop_mv, rel=0.02)
    assert (figures["droop_mv"] <= limit()) == (droop_mv < limit())


def test_unwritten_bit_reads_as_the_whole_supply(tmp_path):
    code, figures, errors = simulate(tmp_path / "run", CASES / "cfgbit_leaky.spice",
                                     [".param g_write=1e-15"])
    assert code == 0 and not errors, errors[:2]
    assert figures["droop_mv"] == pytest.approx(1200)


@pytest.mark.parametrize("pull, worse", [("g_down", "droop_one_mv"), ("g_up", "droop_zero_mv")])
def test_worse_of_the_two_values_is_reported(tmp_path, pull, worse):
    # a pull to one rail moves only the value stored at the other
    code, figures, errors = simulate(tmp_path / "run", CASES / "cfgbit_leaky.spice",
                                     [".param g_leak=1e-18", f".param {pull}={leak_for(6):.6g}"])
    assert code == 0 and not errors, errors[:2]
    better = "droop_zero_mv" if worse == "droop_one_mv" else "droop_one_mv"
    assert figures[worse] == pytest.approx(6, rel=0.02)
    assert figures[better] < 0.1
    assert figures["droop_mv"] == pytest.approx(figures[worse])


@pytest.mark.parametrize("cell", ["cfgbit_garbled.spice", "no_such_cell.spice"])
def test_garbled_or_missing_cell_gives_no_figure(tmp_path, cell):
    code, figures, errors = simulate(tmp_path / "run", CASES / cell)
    assert code != 0 or errors
    assert "droop_mv" not in figures


# --- second measurement --------------------------------------------------------

def python_droop(folder, vdd):
    data = numpy.loadtxt(folder / "waves.txt", ndmin=2)
    time, node = data[:, 0], data[:, 1]
    droops = []
    for start in (5e-9, 5e-9 + HOLD + 1e-9 + 2e-9 + 2e-9):
        window = (time >= start) & (time <= start + HOLD)
        first = numpy.interp(start, time, node)
        droops.append(max(abs(node[window].max() - first), abs(first - node[window].min())))
    return max(droops) * 1000


def test_droop_agrees_with_the_waveform(tmp_path):
    code, figures, errors = simulate(tmp_path / "run", CASES / "cfgbit_leaky.spice",
                                     [f".param g_leak={leak_for(8):.6g}"], waves=True)
    assert code == 0 and not errors, errors[:2]
    assert figures["droop_mv"] == pytest.approx(python_droop(tmp_path / "run", 1.2), rel=0.02)


def test_extracted_cell_holds_within_the_limit(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    code, figures, errors = simulate(tmp_path / "run", EXTRACTED, waves=True)
    assert code == 0 and not errors, errors[:2]
    assert figures["droop_mv"] < limit()
    assert figures["droop_mv"] == pytest.approx(python_droop(tmp_path / "run", 1.2), rel=0.02, abs=0.005)


# --- write bench ----------------------------------------------------------------

WRITE = ROOT / "benches" / "cfgwrite.sp"
READ = ROOT / "benches" / "cfgread.sp"
KICK = ROOT / "benches" / "cfgkick.sp"
IDEAL = CASES / "cfgbit_ideal.spice"
COUPLED = CASES / "cfgbit_coupled.spice"
STAND_IN_DRIVER = ROOT / "cells" / "bf_buf_1.spice"
STORED = 1e-15                 # c_s of the stand-in bit
COLUMN = 400 * 0.169e-15       # Metal2 of the largest column in the read bench
MEASURE_FAILED = re.compile(r"measure\s+t_(s|rbl)_(one|zero)\b.*out of interval"
                            r"|t_(s|rbl)_(one|zero) .*failed", re.I)


def conductance_for(write_ns, capacitance=STORED):
    """Write conductance of the stand-in that crosses half the supply write_ns after WL."""
    return capacitance * math.log(2) / (write_ns * 1e-9)


# a write well inside the bench's 2 ps time step could cross before WL's own midpoint
FAST = f"{conductance_for(0.02):.6g}"


def bench(folder, deck, cell, params=(), waves=False, expected_misses=False):
    code, figures, errors = simulate(folder, cell, params, waves, deck=deck, cells=[STAND_IN_DRIVER])
    if expected_misses:
        errors = [line for line in errors if not MEASURE_FAILED.search(line)]
    assert code == 0 and not errors, errors[:2]
    return figures


@pytest.mark.parametrize("write_ns", [0.9 * 0.5, 1.1 * 0.5])
def test_write_either_side_of_the_limit(tmp_path, write_ns):
    assert project_limit("cfgbit_write") == 0.5
    figures = bench(tmp_path / "run", WRITE, IDEAL,
                    [f".param g_one={conductance_for(write_ns):.6g}", f".param g_zero={FAST}"])
    # hand calculation: an RC charge from 0 crosses half the supply after c ln 2 / g
    assert figures["write_one_ns"] == pytest.approx(write_ns, rel=0.02)
    assert figures["write_ns"] == pytest.approx(write_ns, rel=0.02)
    assert (figures["write_ns"] <= project_limit("cfgbit_write")) == (write_ns < 0.5)


@pytest.mark.parametrize("slow, reported, other", [("g_one", "write_one_ns", "write_zero_ns"),
                                                   ("g_zero", "write_zero_ns", "write_one_ns")])
def test_slower_write_is_reported(tmp_path, slow, reported, other):
    fast = "g_zero" if slow == "g_one" else "g_one"
    figures = bench(tmp_path / "run", WRITE, IDEAL,
                    [f".param {slow}={conductance_for(0.3):.6g}", f".param {fast}={FAST}"])
    assert figures[reported] == pytest.approx(0.3, rel=0.03)
    assert figures[other] < 0.05
    assert figures["write_ns"] == figures[reported]


def test_write_that_never_lands_fails(tmp_path):
    figures = bench(tmp_path / "run", WRITE, IDEAL, [".param g_one=1e-15", f".param g_zero={FAST}"],
                    expected_misses=True)
    assert figures["write_one_ns"] == 1000
    assert figures["write_ns"] > project_limit("cfgbit_write")


@pytest.mark.parametrize("deck", [WRITE, READ, KICK])
@pytest.mark.parametrize("cell", ["cfgbit_garbled.spice", "no_such_cell.spice"])
def test_bit_benches_give_no_figure_for_a_garbled_or_missing_cell(tmp_path, deck, cell):
    code, figures, errors = simulate(tmp_path / "run", CASES / cell, deck=deck, cells=[STAND_IN_DRIVER])
    assert code != 0 or errors
    assert not {"write_ns", "disturb_mv", "read_ns", "kick_mv"} & set(figures)


def crossing(time, values, level, start, rising):
    """First time after start at which values cross level in the given sense."""
    for index in numpy.flatnonzero(time >= start)[:-1]:
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before > level >= after):
            return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    raise AssertionError(f"no crossing of {level} after {start}")


def parameter(deck, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", deck.read_text(), re.M)
    assert match, f"{deck.name} sets no {name}"
    return match[1]


def test_extracted_write_agrees_with_the_waveform(tmp_path):
    if not EXTRACTED.is_file() or not DRIVER.is_file():
        pytest.fail("extracted bf_cfgbit or bf_buf_1 is missing; run make extract first")
    code, figures, errors = simulate(tmp_path / "run", EXTRACTED, deck=WRITE, cells=[DRIVER],
                                     waves=["v(wl)", "v(xdut.S)"])
    assert code == 0 and not errors, errors[:2]
    data = numpy.loadtxt(tmp_path / "run" / "waves.txt", ndmin=2)
    time, word_line, stored = data[:, 0], data[:, 1], data[:, 3]
    # the first write opens WL at 4 ns (1 ns start and 3 ns of data settling)
    opened = crossing(time, word_line, 0.6, 3.9e-9, rising=True)
    flipped = crossing(time, stored, 0.6, opened, rising=True)
    assert figures["write_one_ns"] == pytest.approx((flipped - opened) * 1e9, rel=0.02, abs=0.001)
    assert figures["write_ns"] < project_limit("cfgbit_write")


# --- read bench -------------------------------------------------------------------

def stored_for(disturb_mv):
    """Stored-node capacitance whose charge shared with the precharged column
    moves it disturb_mv from 1.2 V away."""
    return COLUMN * (1200 / disturb_mv - 1)


@pytest.mark.parametrize("disturb_mv", [0.9 * 60, 1.1 * 60])
def test_disturb_either_side_of_the_limit(tmp_path, disturb_mv):
    assert project_limit("cfgbit_read_disturb") == 60
    assert parameter(READ, "wire_um") == "400"
    figures = bench(tmp_path / "run", READ, IDEAL,
                    [f".param c_s={stored_for(disturb_mv):.6g}", ".param g_one=20m", ".param g_zero=20m"])
    # hand calculation: charge sharing between the stored node and the column
    assert figures["disturb_one_mv"] == pytest.approx(disturb_mv, rel=0.01)
    assert figures["disturb_zero_mv"] == pytest.approx(disturb_mv, rel=0.01)
    assert (figures["disturb_mv"] <= project_limit("cfgbit_read_disturb")) == (disturb_mv < 60)
    assert figures["read_ns"] < project_limit("cfgbit_read")


@pytest.mark.parametrize("held, worse, better", [("g_hold_one", "disturb_zero_mv", "disturb_one_mv"),
                                                 ("g_hold_zero", "disturb_one_mv", "disturb_zero_mv")])
def test_more_disturbed_value_is_reported(tmp_path, held, worse, better):
    figures = bench(tmp_path / "run", READ, IDEAL,
                    [f".param c_s={stored_for(40):.6g}", ".param g_one=100m", ".param g_zero=100m",
                     ".param g_read=0.3m", f".param {held}=20m"])
    assert figures[worse] == pytest.approx(40, rel=0.01)
    assert figures[better] < 0.5 * figures[worse]
    assert figures["disturb_mv"] == figures[worse]


def test_read_that_never_crosses_fails(tmp_path):
    figures = bench(tmp_path / "run", READ, IDEAL, [".param g_read=1e-12"], expected_misses=True)
    assert figures["read_one_ns"] == 1000 and figures["read_zero_ns"] == 1000
    assert figures["read_ns"] > project_limit("cfgbit_read")


def test_flipped_bit_reads_as_the_whole_supply(tmp_path):
    # a stored node as small as the column's share flips towards the precharge
    figures = bench(tmp_path / "run", READ, IDEAL, [f".param c_s={COLUMN / 4:.6g}"], expected_misses=True)
    assert figures["disturb_mv"] > 600


def window_excursion(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    first = numpy.interp(start, time, values)
    return 1000 * max(values[window].max() - first, first - values[window].min())


def test_extracted_read_agrees_with_the_waveform(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    code, figures, errors = simulate(tmp_path / "run", EXTRACTED, deck=READ, waves=["v(xdut.S)"])
    assert code == 0 and not errors, errors[:2]
    data = numpy.loadtxt(tmp_path / "run" / "waves.txt", ndmin=2)
    time, stored = data[:, 0], data[:, 1]
    # reads at 3 ns and 8.5 ns, each judged to 0.9 ns past its 2 ns pulse
    python = max(window_excursion(time, stored, 3e-9, 5.9e-9),
                 window_excursion(time, stored, 8.5e-9, 11.4e-9))
    assert figures["disturb_mv"] == pytest.approx(python, rel=0.02, abs=0.05)
    assert figures["disturb_mv"] < project_limit("cfgbit_read_disturb")
    assert figures["read_ns"] < project_limit("cfgbit_read")


# --- kick bench -------------------------------------------------------------------

KICK_WINDOWS = ((2e-9, 6.4e-9), (8e-9, 12.4e-9))


def python_kick(folder):
    data = numpy.loadtxt(folder / "waves.txt", ndmin=2)
    return max(window_excursion(data[:, 0], data[:, 1], start, stop) for start, stop in KICK_WINDOWS)


@pytest.mark.parametrize("stored, above", [("41f", True), ("51f", False)])
def test_kick_either_side_of_the_limit(tmp_path, stored, above):
    assert project_limit("cfgbit_kick") == 60
    figures = bench(tmp_path / "run", KICK, COUPLED, [f".param c_s={stored}"], waves=True)
    # second calculation: the same excursion read from the waveform
    assert figures["kick_mv"] == pytest.approx(python_kick(tmp_path / "run"), rel=0.02)
    assert 0.8 * 60 < figures["kick_mv"] < 1.2 * 60
    assert (figures["kick_mv"] > project_limit("cfgbit_kick")) == above


@pytest.mark.parametrize("held, worse, better", [("g_hold_zero", "kick_one_mv", "kick_zero_mv"),
                                                 ("g_hold_one", "kick_zero_mv", "kick_one_mv")])
def test_larger_kick_is_reported(tmp_path, held, worse, better):
    # the writes overpower the restoring pull
    figures = bench(tmp_path / "run", KICK, COUPLED,
                    [".param c_s=41f", ".param g_one=100m", ".param g_zero=100m", f".param {held}=10m"])
    assert figures[better] < 0.5 * figures[worse]
    assert figures["kick_mv"] == figures[worse]


def test_unwritten_bit_kicks_as_the_whole_supply(tmp_path):
    figures = bench(tmp_path / "run", KICK, COUPLED, [".param g_one=1e-15"])
    assert figures["kick_one_mv"] == pytest.approx(1200)
    assert figures["kick_mv"] > project_limit("cfgbit_kick")


def test_extracted_kick_agrees_with_the_waveform(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    code, figures, errors = simulate(tmp_path / "run", EXTRACTED, deck=KICK, waves=True)
    assert code == 0 and not errors, errors[:2]
    assert figures["kick_mv"] == pytest.approx(python_kick(tmp_path / "run"), rel=0.02, abs=0.05)
    assert figures["kick_mv"] < project_limit("cfgbit_kick")
