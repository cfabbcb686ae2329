# ----------------------------------------------------------------------------
# test_dlyasym_bench.py  rise to fall ratio bench of bf_dlyasym
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

from waves import crossing

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dlyasym.sp"
CASES = Path(__file__).with_name("cases")
EXTRACTED = ROOT / "build" / "extracted" / "bf_dlyasym.spice"
LIMITS = ROOT / "signoff" / "slices.limits.toml"

KIT = "ihp-sg13g2"
ROW = "dline_ratio"
FIGURE = "rise_fall_ratio"
EXPECTED_MISSES = {"t_z_rise", "t_z_fall"}
AGREEMENT = 0.02

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"undefined parameter|could not find|unknown subckt|too (few|many) parameters|warning from checkvalid", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|meas\s+\w+\s+(\w+)\s.*failed!)", re.I)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# --- locked specification --------------------------------------------------

def locked():
    table = tomllib.loads(LIMITS.read_text())
    row = next(row for row in table["spec"] if row["name"] == ROW)
    corner = next(corner for corner in table["corner"] if corner["name"] == "tt")
    return row, corner


ROW_LIMITS, TYPICAL = locked()


# --- one ngspice run ---------------------------------------------------------

@dataclasses.dataclass
class Run:
    returncode: int
    figures: dict
    errors: list
    missed: list
    folder: Path


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def read_log(returncode, stdout, stderr, folder):
    lines = (stdout + "\n" + stderr).split("\n")
    missed = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, lines) if match]
    errors = [line.strip() for line in lines if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    figures = {match[1].lower(): number(match[2]) for match in map(VALUE.match, stdout.split("\n")) if match}
    return Run(returncode, figures, errors, sorted(set(missed)), folder)


def simulate(folder, cell, params=(), waves=False, deck=DECK):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the kit's start-up file {spiceinit} is missing")

    # The kit's .spiceinit loads the OSDI models and the model search path.
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    lines = [
        f"* dlyasym bench, {folder.name}",
        f".lib cornerMOSlv.lib mos_{TYPICAL['process']}",
        ".option seed=1",
        f".temp {TYPICAL['temp']}",
        f'.include "{cell}"',
        f'.include "{deck}"',
        f".param vdd={TYPICAL['vdd']}",
        *params,
    ]
    if waves:
        lines += [".control", "wrdata waves.txt v(a) v(z)", ".endc"]
    (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))

    environment = os.environ | {"PDK_ROOT": str(pdk_root), "PDK": KIT, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return read_log(done.returncode, done.stdout, done.stderr, folder)


def ideal_line(folder, rise_ps, fall_ps, waves=False):
    params = [f".param ideal_rise={rise_ps}p ideal_fall={fall_ps}p"]
    return simulate(folder, CASES / "dlyasym_ideal.spice", params, waves)


def assert_clean(run):
    assert run.returncode == 0, f"ngspice exit code {run.returncode}; see {run.folder}/run.log"
    assert not run.errors, f"ngspice errors {run.errors[:2]}; see {run.folder}/run.log"
    assert not run.missed, f"measures found no edge: {run.missed}"


# --- independent crossings ---------------------------------------------------

def waveform_delays(run):
    data = numpy.loadtxt(run.folder / "waves.txt", ndmin=2)
    assert data.shape[1] == 4, f"waves.txt has {data.shape[1]} columns, not time, v(a), time, v(z)"
    time, a, z = data[:, 0], data[:, 1], data[:, 3]
    half = TYPICAL["vdd"] / 2

    a_rise = crossing(time, a, half, True, time[0])
    a_fall = crossing(time, a, half, False, a_rise)
    z_rise = crossing(time, z, half, True, a_rise)
    z_fall = crossing(time, z, half, False, a_fall)
    return (z_rise - a_rise) * 1e12, (z_fall - a_fall) * 1e12


def assert_agrees(run, rise_ps, fall_ps):
    printed = [run.figures.get(name, math.nan) for name in ("rise_delay_ps", "fall_delay_ps", FIGURE)]
    for name, value, reference in zip(("rise delay", "fall delay", "ratio"), printed, (rise_ps, fall_ps, rise_ps / fall_ps)):
        assert value == pytest.approx(reference, rel=AGREEMENT), f"printed {name} {value} against {reference:.5g} from the waveform"


# --- ratio near the limits ---------------------------------------------------

NEAR_LIMITS = [
    ("below_min", ROW_LIMITS["min"] - 0.05, False),
    ("above_min", ROW_LIMITS["min"] + 0.05, True),
    ("below_max", ROW_LIMITS["max"] - 0.05, True),
    ("above_max", ROW_LIMITS["max"] + 0.05, False),
]


@pytest.mark.parametrize("ratio, inside", [case[1:] for case in NEAR_LIMITS], ids=[case[0] for case in NEAR_LIMITS])
def test_ratio_near_each_limit(tmp_path, ratio, inside):
    fall_ps = 100.0
    run = ideal_line(tmp_path / "run", round(ratio * fall_ps, 3), fall_ps)

    assert_clean(run)
    value = run.figures.get(FIGURE, math.nan)
    assert value == pytest.approx(ratio, rel=2e-3)
    assert (ROW_LIMITS["min"] <= value <= ROW_LIMITS["max"]) == inside


def test_fall_slower_than_rise_gives_ratio_below_one(tmp_path):
    run = ideal_line(tmp_path / "run", 100, 300)

    assert_clean(run)
    assert run.figures["rise_delay_ps"] == pytest.approx(100, rel=2e-3)
    assert run.figures["fall_delay_ps"] == pytest.approx(300, rel=2e-3)
    assert run.figures[FIGURE] == pytest.approx(1 / 3, rel=2e-3)


# --- broken outputs ----------------------------------------------------------

@pytest.mark.parametrize("case", [
    "stuck_low",
    "stuck_high",
    "inverted",
    "no_fall",
    "drops_early",
    "rises_late",
    "starts_high",
])
def test_broken_output_prints_failing_ratio(tmp_path, case):
    run = simulate(tmp_path / case, CASES / f"dlyasym_{case}.spice")

    assert run.returncode == 0, f"see {run.folder}/run.log"
    assert not run.errors, f"ngspice errors {run.errors[:2]}; see {run.folder}/run.log"
    assert set(run.missed) <= EXPECTED_MISSES
    assert run.figures.get(FIGURE) == 0


# --- bad netlists ------------------------------------------------------------

@pytest.mark.parametrize("name", ["dlyasym_absent.spice", "dlyasym_garbled.spice", "dlyasym_wrong_cell.spice"])
def test_bad_netlist_gives_no_figure(tmp_path, name):
    cell = CASES / name
    assert cell.exists() == (name != "dlyasym_absent.spice")
    run = simulate(tmp_path / "run", cell)

    assert run.returncode != 0 or run.errors
    assert FIGURE not in run.figures


# --- second measurement from the waveform ------------------------------------

def test_waveform_crossings_match_ideal_delays(tmp_path):
    run = ideal_line(tmp_path / "run", 300, 100, waves=True)

    assert_clean(run)
    rise_ps, fall_ps = waveform_delays(run)
    assert rise_ps == pytest.approx(300, rel=5e-3)
    assert fall_ps == pytest.approx(100, rel=5e-3)
    assert_agrees(run, rise_ps, fall_ps)


def test_extracted_cell_matches_waveform_crossings(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make extract first")
    run = simulate(tmp_path / "run", EXTRACTED, waves=True)

    assert_clean(run)
    rise_ps, fall_ps = waveform_delays(run)
    assert_agrees(run, rise_ps, fall_ps)
