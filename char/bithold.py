# ----------------------------------------------------------------------------
# bithold.py  bit-line hold of the bit as the block wires it
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import libparse, sequential
from char.decks import (CharError, header, hold_inputs, instance, load_corners, load_table, run_deck,
                        subckt_ports)
from char.liberty import library_name
from char.midpoints import PENDING, listed_misses

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "char" / "bithold.toml"
ROW = "project:bithold:"

# --- search and limit ----------------------------------------------------------
# Ten halvings of the one-nanosecond window resolve the need to about 1 ps. A
# need may exceed the Liberty's hold by the 5 % or 2 ps that the specification
# allows a re-simulated table.

WINDOW_NS = sequential.SEARCH_NS
STEPS = 10
LIMIT_PCT, LIMIT_PS = 5.0, 2.0
VALUES = {0: ("zero", "rise_constraint"), 1: ("one", "fall_constraint")}


class HoldError(Exception):
    pass


# --- cases -------------------------------------------------------------------

@dataclass
class Case:
    corner: str
    enable_ns: float
    value: int

    @property
    def key(self):
        return f"{self.corner}/{self.enable_ns * 1000:g}ps/{VALUES[self.value][0]}"


def load_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path} not found")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise HoldError(f"{path}: {error}") from None
    for key in ("cell", "enable", "data", "output"):
        if not isinstance(table.get(key), str):
            raise HoldError(f"{path}: {key} must be a pin or cell name")
    slews = table.get("enable_ns")
    if not isinstance(slews, list) or not slews or not all(positive(value) for value in slews):
        raise HoldError(f"{path}: enable_ns must be a list of positive slews")
    if not positive(table.get("data_ns")):
        raise HoldError(f"{path}: data_ns must be a positive slew")
    if not isinstance(table.get("corners"), list) or not table["corners"]:
        raise HoldError(f"{path}: corners must name at least one corner")
    for driver in table.get("drivers", []):
        if set(driver) != {"cell", "input", "output"}:
            raise HoldError(f"{path}: a driver needs cell, input and output, not {sorted(driver)}")
    return table


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def cases(table):
    return [Case(corner, slew, value) for corner in table["corners"] for slew in table["enable_ns"]
            for value in VALUES]


# --- deck --------------------------------------------------------------------

def hold_deck(table, corner, points, netlists):
    """One deck that searches the hold need of every (enable slew, value) point.

    The bit's enable and data come from ideal ramps, its static inputs from DC
    sources, and its driven inputs from the extracted driver cells.
    """
    cell = table["cell"]
    ports = subckt_ports(netlists[cell], cell)
    lines = header(f"{cell} bit-line hold as wired at {corner['name']}", cell, netlists[cell], corner)
    for name in sorted({driver["cell"] for driver in table.get("drivers", [])}):
        lines.append(f".include {netlists[name]}")
    nodes = {table["enable"]: "enable", table["data"]: "data", table["output"]: "out",
             "VDD": "vdd", "VSS": "vss"}
    lines += ["Venable enable 0 PWL(0 0 1 0)", "Vdata data 0 PWL(0 0 1 0)"]
    hold_inputs(lines, nodes, table.get("static", {}), corner["vdd"])

    for number, driver in enumerate(table.get("drivers", [])):
        if driver["output"] not in ports:
            raise HoldError(f"driver output {driver['output']} is not a port of {cell}")
        if driver["input"] not in nodes:
            raise HoldError(f"driver input {driver['input']} of {driver['output']} is not driven")
        driver_ports = subckt_ports(netlists[driver["cell"]], driver["cell"])
        inputs = [port for port in driver_ports if port not in ("VDD", "VSS")]
        if len(inputs) != 2:
            raise HoldError(f"{driver['cell']} is not a one-input cell")
        node = f"drive_{driver['output']}"
        pins = {inputs[0]: nodes[driver["input"]], inputs[1]: node, "VDD": "vdd", "VSS": "vss"}
        lines.append(f"XD{number} {' '.join(pins[port] for port in driver_ports)} {driver['cell']}")
        nodes[driver["output"]] = node
    outputs = load_table().get(cell, {}).get("function", {})
    undriven = [port for port in ports if port not in nodes and port not in outputs]
    if undriven:
        raise HoldError(f"{cell} inputs {', '.join(undriven)} are neither static nor driven")
    lines += [instance(cell, ports, nodes), ".control", "set num_threads=1", "let trials = 0"]

    vdd = corner["vdd"]
    for j, (enable_ns, value) in enumerate(points):
        ramp = min(table["data_ns"], enable_ns) / (sequential.SLEW_HIGH - sequential.SLEW_LOW)
        step = max(ramp / sequential.STEPS_PER_RAMP, sequential.MIN_STEP_NS)
        trial = sequential.trial_lines("hold", value, table["data_ns"], enable_ns, vdd, step)
        lines += sequential.search_lines(trial, 0, j, WINDOW_NS, None, steps=STEPS)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_needs(lines, count, where):
    """Hold needs in ns from the RESULT lines; a need at either end of the window
    is undecided."""
    table, _ = sequential.parse_constraints(lines, (1, count), where)
    needs = table[0]
    for j, need in enumerate(needs):
        if need <= WINDOW_NS[0] + 1e-9:
            raise HoldError(f"{where}: point {j} passes across the whole window, so its need is undecided")
    return needs


# --- Liberty -------------------------------------------------------------------

def liberty_holds(library_path, table, points):
    """Hold in ns that the Liberty states at each (enable slew, value) point."""
    library = libparse.read(library_path)
    values = []
    for enable_ns, value in points:
        found = libparse.timing_table(library, table["cell"], table["data"], table["enable"],
                                      VALUES[value][1], timing_type="hold_falling")
        values.append(found.lookup(table["data_ns"], enable_ns))
    return values


# --- judge -------------------------------------------------------------------

def allowed_ps(liberty_ps):
    return liberty_ps + max(LIMIT_PS, abs(liberty_ps) * LIMIT_PCT / 100)


def judge(liberty_ps, need_ps):
    """Whether the bit's need stays within the Liberty's hold and its tolerance."""
    if not (math.isfinite(liberty_ps) and math.isfinite(need_ps)):
        raise HoldError(f"hold not a number: Liberty {liberty_ps}, ngspice {need_ps}")
    return need_ps <= allowed_ps(liberty_ps)


@dataclass
class Result:
    case: Case
    liberty_ps: float
    need_ps: float

    @property
    def passed(self):
        return judge(self.liberty_ps, self.need_ps)

    @property
    def margin_ps(self):
        return allowed_ps(self.liberty_ps) - self.need_ps


def worst(results):
    """The result with the least margin."""
    if not results:
        raise HoldError("no hold result")
    return min(results, key=lambda result: result.margin_ps)


def sort_results(results, listed, known):
    """Unlisted misses, listed misses, and listed keys that no longer miss or name no case."""
    misses = [result for result in results if not result.passed]
    unlisted = [result for result in misses if result.case.key not in listed]
    covered = [result for result in misses if result.case.key in listed]
    missed = {result.case.key for result in misses}
    stale = sorted(key for key in listed if key not in missed or key not in known)
    return unlisted, covered, stale


def report_lines(results):
    lines = [f"{'case':22s} {'liberty_ps':>10s} {'allowed_ps':>10s} {'need_ps':>8s}  result"]
    for result in results:
        lines.append(f"{result.case.key:22s} {result.liberty_ps:10.2f} {allowed_ps(result.liberty_ps):10.2f} "
                     f"{result.need_ps:8.2f}  {'pass' if result.passed else 'FAIL'}")
    return lines


# --- run ---------------------------------------------------------------------

def run_corner(arguments):
    table, corner, library_path, extracted, folder = arguments
    names = [table["cell"]] + sorted({driver["cell"] for driver in table.get("drivers", [])})
    netlists = {}
    for name in names:
        path = (Path(extracted) / f"{name}.spice").resolve()
        if not path.is_file():
            raise HoldError(f"extracted netlist {path} not found")
        netlists[name] = path
    points = [(case.enable_ns, case.value) for case in cases(table) if case.corner == corner["name"]]
    liberty = liberty_holds(library_path, table, points)
    needs = parse_needs(run_deck(folder, hold_deck(table, corner, points, netlists)), len(points), folder)
    return [Result(Case(corner["name"], enable_ns, value), stated * 1000, need * 1000)
            for (enable_ns, value), stated, need in zip(points, liberty, needs)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the bit's bit-line hold need to its Liberty")
    parser.add_argument("--lib", default="build/lib", help="folder of the corner Liberty files")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/bithold")
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)

    try:
        table = load_cases(args.cases)
        corners = load_corners()
        listed = listed_misses(args.pending, ROW)
        unknown = [name for name in table["corners"] if name not in corners]
        if unknown:
            raise HoldError(f"unknown corner {', '.join(unknown)}")
        work = [(table, corners[name], Path(args.lib) / f"{library_name(corners[name])}.lib", args.extracted,
                 Path(args.work) / name) for name in table["corners"]]
        results = []
        with ProcessPoolExecutor(max_workers=min(len(work), os.cpu_count())) as pool:
            for found in pool.map(run_corner, work):
                results.extend(found)
        lowest = worst(results)
    except (HoldError, CharError, libparse.LibertyError) as error:
        sys.exit(f"bit-line hold check failed to run: {error}")

    unlisted, covered, stale = sort_results(results, listed, {case.key for case in cases(table)})
    lines = report_lines(results)
    lines.append(f"least margin {lowest.case.key} {lowest.margin_ps:+.2f} ps")
    lines.append(f"{len(results) - len(unlisted) - len(covered)} passed, {len(unlisted) + len(covered)} "
                 f"failed, {len(covered)} of them listed on the pending list")
    lines += [f"pending row {ROW}{key} lists no failing case: remove the row" for key in stale]
    report = Path(args.work) / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if unlisted or stale:
        sys.exit(1)


if __name__ == "__main__":
    main()
