# ----------------------------------------------------------------------------
# test_mux4_bench.py  path spread bench and mismatch summary of bf_mux4
# ----------------------------------------------------------------------------

import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from waves import crossing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
STUDY = ROOT / "study" / "mux4"
EXTRACTED = ROOT / "build" / "extracted" / "bf_mux4.spice"
SCHEMATIC = ROOT / "cells" / "bf_mux4.spice"
LIMITS = ROOT / "signoff" / "slices.limits.toml"

if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import figures  # noqa: E402
import mismatch  # noqa: E402
import run  # noqa: E402

EXPECTED_MISSES = {f"t_z{path}_{edge}" for path in range(4) for edge in ("rise", "fall")}


def limit(name):
    table = tomllib.loads(LIMITS.read_text())
    return next(row for row in table["spec"] if row["name"] == name)["max"]


# --- stand-in runs -----------------------------------------------------------------

def delay_params(rises, falls):
    values = [f"rise_i{path}={rise}p fall_i{path}={fall}p"
              for path, (rise, fall) in enumerate(zip(rises, falls))]
    return [".param " + " ".join(values)]


def stand_in(folder, rises, falls, case="mux4_ideal.spice"):
    return run.simulate(folder, [CASES / case], run.BENCH, "tt", delay_params(rises, falls))


def python_spread(values):
    return 100 * (max(values) - min(values)) / statistics.mean(values)


def printed_delays(found, edge):
    return [found[f"d_i{path}_{edge}"] for path in range(4)]


# --- spread against a second calculation ----------------------------------------------
# The same unequal delays reach the paths in one order and in the reverse, so
# that a bench which took the first path for the smallest, or subtracted the
# wrong way round, fails one of the two.

RISES = [100.0, 104.0, 98.0, 101.0]
FALLS = [80.0, 81.0, 90.0, 85.0]


@pytest.mark.parametrize("rises, falls", [(RISES, FALLS), (RISES[::-1], FALLS[::-1])], ids=["forward", "reverse"])
def test_spread_agrees_with_python(tmp_path, rises, falls):
    found = figures.parse(stand_in(tmp_path / "run", rises, falls).check().stdout)

    assert printed_delays(found, "rise") == pytest.approx(rises, rel=1e-4)
    assert printed_delays(found, "fall") == pytest.approx(falls, rel=1e-4)
    rise_pct = python_spread(printed_delays(found, "rise"))
    fall_pct = python_spread(printed_delays(found, "fall"))
    assert found["spread_rise_pct"] == pytest.approx(rise_pct, rel=1e-4)
    assert found["spread_fall_pct"] == pytest.approx(fall_pct, rel=1e-4)
    assert found["spread_pct"] == pytest.approx(max(rise_pct, fall_pct), rel=1e-4)
    assert found["spread_pct"] == pytest.approx(python_spread(falls), rel=1e-4)


@pytest.mark.parametrize("rises, falls, worse", [
    ([100, 112, 100, 100], [80, 81, 80, 80], "spread_rise_pct"),
    ([100, 101, 100, 100], [80, 90, 80, 80], "spread_fall_pct"),
])
def test_worse_edge_gives_the_spread(tmp_path, rises, falls, worse):
    found = figures.parse(stand_in(tmp_path / "run", rises, falls).check().stdout)

    better = "spread_fall_pct" if worse == "spread_rise_pct" else "spread_rise_pct"
    assert found[worse] > found[better]
    assert found["spread_pct"] == pytest.approx(found[worse])


# --- spread either side of each limit --------------------------------------------------

def one_slow_path(spread_pct, base=100.0):
    """Delays of which one is slower by just enough for spread_pct."""
    fraction = spread_pct / 100
    return [base, base, base + base * fraction / (1 - fraction / 4), base]


NEAR_LIMITS = [
    ("goal_below", "mux_spread_goal", -0.05),
    ("goal_above", "mux_spread_goal", 0.05),
    ("limit_below", "mux_spread", -0.05),
    ("limit_above", "mux_spread", 0.05),
]


@pytest.mark.parametrize("row, offset", [case[1:] for case in NEAR_LIMITS], ids=[case[0] for case in NEAR_LIMITS])
def test_spread_either_side_of_each_limit(tmp_path, row, offset):
    target = limit(row) + offset
    rises = [round(value, 4) for value in one_slow_path(target)]
    found = figures.parse(stand_in(tmp_path / "run", rises, [80, 80, 80, 80]).check().stdout)

    assert found["spread_pct"] == pytest.approx(target, rel=1e-3)
    assert (found["spread_pct"] <= limit(row)) == (offset < 0)


# --- broken paths ----------------------------------------------------------------

@pytest.mark.parametrize("case, missing, message", [
    ("mux4_open_path.spice", {"t_z2_rise", "t_z2_fall"}, "no output edge"),
    ("mux4_swapped_select.spice", {"t_z1_rise", "t_z1_fall", "t_z2_rise", "t_z2_fall"}, "no output edge"),
    ("mux4_leads.spice", {"t_z1_rise", "t_z1_fall"}, "no output edge"),
    ("mux4_recovers.spice", set(), "wrong level"),
], ids=["open_path", "swapped_select", "leads", "recovers"])
def test_broken_path_prints_failing_spread(tmp_path, case, missing, message):
    result = stand_in(tmp_path / "run", RISES, FALLS, case)

    assert result.returncode == 0, f"see {result.folder}/run.log"
    assert not result.errors, result.errors[:2]
    assert set(result.missed) == missing
    assert set(result.missed) <= EXPECTED_MISSES
    printed = {match[1]: float(match[2]) for match in map(figures.LINE.match, result.stdout.splitlines())
               if match and match[1] in figures.DELAYS + figures.SPREADS}
    assert printed["spread_pct"] == figures.FAILING_SPREAD
    with pytest.raises(figures.FigureError, match=message):
        figures.parse(result.stdout)


@pytest.mark.parametrize("netlist", [CASES / "mux4_garbled.spice", CASES / "mux4_absent.spice"])
def test_bad_netlist_gives_no_figure(tmp_path, netlist):
    assert netlist.exists() == (netlist.name != "mux4_absent.spice")
    result = stand_in(tmp_path / "run", RISES, FALLS, netlist.name)

    assert result.returncode != 0 or result.errors
    with pytest.raises(run.StudyError):
        result.check()
    with pytest.raises(figures.FigureError):
        figures.parse(result.stdout)


# --- output parser -------------------------------------------------------------------

def bench_text(rises=RISES, falls=FALLS, **changes):
    values = {}
    for path in range(4):
        values[f"d_i{path}_rise"] = rises[path]
        values[f"d_i{path}_fall"] = falls[path]
    values.update(figures.spread(values))
    lines = [f"{name} = {value:g}" for name, value in values.items()]
    for name, text in changes.items():
        lines = [f"{name} = {text}" if line.startswith(f"{name} =") else line for line in lines]
        lines = [line for line in lines if line != f"{name} = None"]
    return "\n".join(["Note: no compatibility mode selected", *lines, ""])


def test_parser_reads_a_whole_run():
    found = figures.parse(bench_text())
    assert found["d_i2_fall"] == 90
    assert found["spread_pct"] == pytest.approx(python_spread(FALLS), rel=1e-5)


@pytest.mark.parametrize("changes, message", [
    ({"d_i2_fall": None}, "no d_i2_fall"),
    ({"d_i2_fall": "0", "spread_fall_pct": "1000", "spread_rise_pct": "1000", "spread_pct": "1000"}, "no output edge on d_i2_fall"),
    ({"d_i1_rise": "1.04e+0x"}, "unparsed line"),
    ({"spread_pct": "nan"}, "unparsed line"),
    ({"spread_pct": "3.2"}, "against"),
    ({"spread_pct": "1000"}, "failing spread"),
], ids=["absent_edge", "missing_edge", "garbled", "not_a_number", "disagrees", "wrong_level"])
def test_parser_refuses(changes, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.parse(bench_text(**changes))


@pytest.mark.parametrize("offset, agrees", [(0.5 * figures.AGREEMENT_PCT, True), (1.5 * figures.AGREEMENT_PCT, False)],
                         ids=["inside", "outside"])
def test_parser_tolerance_on_the_printed_spread(offset, agrees):
    printed = python_spread(FALLS) + offset
    text = bench_text(spread_fall_pct=f"{printed:.6f}", spread_pct=f"{printed:.6f}")
    if agrees:
        assert figures.parse(text)["spread_pct"] == pytest.approx(printed)
    else:
        with pytest.raises(figures.FigureError, match="against"):
            figures.parse(text)


def test_parser_refuses_a_repeated_figure():
    text = bench_text() + "d_i0_rise = 100\n"
    with pytest.raises(figures.FigureError, match="twice"):
        figures.parse(text)


@pytest.mark.parametrize("rises, falls, worse", [
    ([100, 112, 100, 100], [80, 81, 80, 80], "spread_rise_pct"),
    ([100, 101, 100, 100], [80, 90, 80, 80], "spread_fall_pct"),
])
def test_python_spread_takes_the_worse_edge(rises, falls, worse):
    values = {f"d_i{path}_{edge}": series[path] for path in range(4) for edge, series in (("rise", rises), ("fall", falls))}
    found = figures.spread(values)
    assert found["spread_rise_pct"] == pytest.approx(python_spread(rises))
    assert found["spread_fall_pct"] == pytest.approx(python_spread(falls))
    assert found["spread_pct"] == found[worse]


# --- mismatch summary ----------------------------------------------------------------

def test_same_seed_gives_the_same_spread(tmp_path):
    jobs = [("first", 5), ("again", 5), ("other", 6)]
    with ThreadPoolExecutor(3) as pool:
        found = list(pool.map(lambda job: mismatch.sample(tmp_path / job[0], SCHEMATIC, "tt", job[1]), jobs))

    assert found[0] == found[1]
    assert found[2] != found[0]


def test_fewer_samples_than_the_minimum_are_refused(tmp_path):
    with pytest.raises(run.StudyError, match="fewer than"):
        mismatch.spreads(tmp_path, SCHEMATIC, "tt", mismatch.MINIMUM_SAMPLES - 1, 1)
    assert mismatch.main(["--samples", str(mismatch.MINIMUM_SAMPLES - 1), "--work", str(tmp_path / "work"),
                          "--netlist", str(SCHEMATIC)]) == 1
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("worst_seed", [1, 20], ids=["first", "last"])
def test_summary_of_the_minimum_count(worst_seed):
    spreads = {seed: 1.0 + 0.01 * seed for seed in range(1, 21)}
    spreads[worst_seed] = 4.5
    found = mismatch.summary(spreads)

    assert found["samples"] == 20
    assert found["mean"] == pytest.approx(statistics.mean(spreads.values()))
    assert found["sigma"] == pytest.approx(statistics.stdev(spreads.values()))
    assert found["largest"] == 4.5
    assert found["largest_seed"] == worst_seed


def test_summary_refuses_too_few_or_unreadable_samples():
    spreads = {seed: 1.0 for seed in range(1, 20)}
    with pytest.raises(run.StudyError, match="fewer than"):
        mismatch.summary(spreads)
    spreads[20] = math.nan
    with pytest.raises(run.StudyError, match="not a number"):
        mismatch.summary(spreads)


# --- real netlists -----------------------------------------------------------------

# t_window of the bench
WINDOW = 2e-9


def waveform_delays(folder):
    """Delays in ps from the written waveforms, window by window, for every path and edge."""
    data = numpy.loadtxt(folder / "waves.txt", ndmin=2)
    assert data.shape[1] == 10, f"waves.txt has {data.shape[1]} columns, not five time and value pairs"
    time, z = data[:, 0], data[:, 9]
    half = run.CORNERS["tt"][1] / 2
    found = {}
    for path in range(4):
        wave = data[:, 2 * path + 1]
        start = path * WINDOW
        for edge, rising in (("rise", True), ("fall", False)):
            t_in = crossing(time, wave, half, rising, start)
            found[f"d_i{path}_{edge}"] = (crossing(time, z, half, rising, t_in) - t_in) * 1e12
            start = t_in
    return found


WAVES = [".control", "wrdata waves.txt v(i0) v(i1) v(i2) v(i3) v(z)", ".endc"]


def test_schematic_delays_match_the_waveform(tmp_path):
    result = run.simulate(tmp_path / "run", [SCHEMATIC], run.BENCH, "tt", WAVES).check()
    found = figures.parse(result.stdout)
    reference = waveform_delays(tmp_path / "run")

    for name in figures.DELAYS:
        assert found[name] == pytest.approx(reference[name], rel=2e-3), name


def test_extracted_cell_gives_clean_figures(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: extract bf_mux4 first")
    result = run.simulate(tmp_path / "run", [EXTRACTED], run.BENCH, "tt", WAVES).check()
    found = figures.parse(result.stdout)
    reference = waveform_delays(tmp_path / "run")

    for name in figures.DELAYS:
        assert found[name] == pytest.approx(reference[name], rel=2e-3), name
