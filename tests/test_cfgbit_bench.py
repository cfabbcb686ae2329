# ----------------------------------------------------------------------------
# test_cfgbit_bench.py  retention bench of bf_cfgbit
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
LIMITS = ROOT / "signoff" / "slices.limits.toml"

KIT = "ihp-sg13g2"
HOLD = 10e-6
CAPACITANCE = 10e-15
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|warning from checkvalid", re.I)


def limit():
    table = tomllib.loads(LIMITS.read_text())
    return next(row for row in table["spec"] if row["name"] == "cfgbit_retention")["max"]


def simulate(folder, cell, params=(), waves=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the kit's start-up file {spiceinit} is missing")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    lines = ["* cfgbit bench", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
             f'.include "{cell}"', f'.include "{DECK}"', *params]
    if waves:
        lines += [".control", "wrdata waves.txt v(xdut.S)", ".endc"]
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
