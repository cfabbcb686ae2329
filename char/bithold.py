# ----------------------------------------------------------------------------
# bithold.py  write constraints of the bit as the block wires it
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
from char.midpoints import PENDING, listed_misses, sort_results

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "char" / "bithold.toml"
ROW = "project:bithold:"

# --- search and limit ----------------------------------------------------------
# Ten halvings of the one-nanosecond window resolve the need to about 1 ps; the
# search moves the window on where a slow edge puts the need outside it. A need
# may exceed the Liberty's constraint by the 5 % or 2 ps that the specification
# allows a re-simulated table. An edge slower than the pin's max_transition is
# refused by the Liberty, as a timer reports it as a slew violation.

STEPS = 10
LIMIT_PCT, LIMIT_PS = 5.0, 2.0
CHECKS = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}
NAMES = {0: "zero", 1: "one"}


def constraint_kind(check, value):
    """The Liberty table of a written value: setup moves the data to it, hold
    moves it away, and both values share the width of the enable's high pulse."""
    if check == "pulse":
        return "rise_constraint"
    rises = (value == 1) if check == "setup" else (value == 0)
    return "rise_constraint" if rises else "fall_constraint"


class HoldError(Exception):
    pass


# --- cases -------------------------------------------------------------------

@dataclass
class Case:
    corner: str
    check: str
    data_ns: float
    enable_ns: float
    value: int

    @property
    def key(self):
        """corner/check/data slew/enable slew/written value"""
        return (f"{self.corner}/{self.check}/{self.data_ns * 1000:g}ps/{self.enable_ns * 1000:g}ps/"
                f"{NAMES[self.value]}")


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
    groups = table.get("edges")
    if not isinstance(groups, list) or not groups:
        raise HoldError(f"{path}: edges must list at least one group of slews")
    for group in groups:
        if set(group) != {"checks", "data_ns", "enable_ns"}:
            raise HoldError(f"{path}: a group of edges needs checks, data_ns and enable_ns, not {sorted(group)}")
        checks = group["checks"]
        if not isinstance(checks, list) or not checks or not all(check in CHECKS for check in checks):
            raise HoldError(f"{path}: checks must name setup, hold or pulse, not {checks}")
        for key in ("data_ns", "enable_ns"):
            slews = group[key]
            if not isinstance(slews, list) or not slews or not all(positive(value) for value in slews):
                raise HoldError(f"{path}: {key} must be a list of positive slews")
    if not isinstance(table.get("corners"), list) or not table["corners"]:
        raise HoldError(f"{path}: corners must name at least one corner")
    for driver in table.get("drivers", []):
        if set(driver) != {"cell", "input", "output"}:
            raise HoldError(f"{path}: a driver needs cell, input and output, not {sorted(driver)}")
    return table


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def cases(table):
    found = [Case(corner, check, data_ns, enable_ns, value) for corner in table["corners"]
             for group in table["edges"] for check in group["checks"] for data_ns in group["data_ns"]
             for enable_ns in group["enable_ns"] for value in NAMES]
    keys = [case.key for case in found]
    if len(set(keys)) != len(keys):
        raise HoldError("the groups of edges name a case twice")
    return found


# --- deck --------------------------------------------------------------------

def search_deck(table, corner, points, netlists):
    """One deck that searches the need of every (check, data slew, enable slew, value) point.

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
    for j, (check, data_ns, enable_ns, value) in enumerate(points):
        ramp = min(data_ns, enable_ns) / (sequential.SLEW_HIGH - sequential.SLEW_LOW)
        step = max(ramp / sequential.STEPS_PER_RAMP, sequential.MIN_STEP_NS)
        trial = sequential.trial_lines(check, value, data_ns, enable_ns, vdd, step)
        window = sequential.search_window(check, enable_ns)
        limits = sequential.search_limits(check, window, data_ns, enable_ns)
        lines += sequential.search_lines(trial, 0, j, window, None, limits, floor_passes=check == "pulse",
                                         steps=STEPS)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_needs(lines, count, where):
    """Needs in ns from the RESULT lines; one that passes or fails across the
    whole search is undecided."""
    table, _ = sequential.parse_constraints(lines, (1, count), where)
    return table[0]


# --- Liberty -------------------------------------------------------------------

def pin_limit(library, cell, pin):
    """The max_transition of a pin in ns, or the library's default."""
    found = library.one("cell", cell).one("pin", pin).attributes.get("max_transition")
    found = found or library.attributes.get("default_max_transition")
    if found is None:
        raise HoldError(f"{cell}/{pin} has no max_transition")
    return float(found)


def liberty_needs(library_path, table, points):
    """The constraint in ns that the Liberty states at each (check, data slew,
    enable slew, value) point, carried on past the tables' ends as a timer
    does, or None where an edge is slower than its pin's max_transition."""
    library = libparse.read(library_path)
    data_limit = pin_limit(library, table["cell"], table["data"])
    enable_limit = pin_limit(library, table["cell"], table["enable"])
    values = []
    for check, data_ns, enable_ns, value in points:
        # pulse width is a one-dimensional table on the enable pin itself
        pin = table["enable"] if check == "pulse" else table["data"]
        found = libparse.timing_table(library, table["cell"], pin, table["enable"],
                                      constraint_kind(check, value), timing_type=CHECKS[check])
        if data_ns > data_limit + 1e-9 or enable_ns > enable_limit + 1e-9:
            values.append(None)
        elif check == "pulse":
            values.append(found.lookup(enable_ns))
        else:
            values.append(found.lookup(data_ns, enable_ns))
    return values


# --- judge -------------------------------------------------------------------

def allowed_ps(liberty_ps):
    return liberty_ps + max(LIMIT_PS, abs(liberty_ps) * LIMIT_PCT / 100)


def judge(liberty_ps, need_ps):
    """Whether the bit's need stays within the Liberty's constraint and its tolerance."""
    if not (math.isfinite(liberty_ps) and math.isfinite(need_ps)):
        raise HoldError(f"need not a number: Liberty {liberty_ps}, ngspice {need_ps}")
    return need_ps <= allowed_ps(liberty_ps)


@dataclass
class Result:
    case: Case
    liberty_ps: float | None        # None where the Liberty refuses the edge
    need_ps: float

    @property
    def refused(self):
        return self.liberty_ps is None

    @property
    def passed(self):
        if self.refused:
            if not math.isfinite(self.need_ps):
                raise HoldError(f"{self.case.key}: need not a number")
            return True
        return judge(self.liberty_ps, self.need_ps)

    @property
    def margin_ps(self):
        return allowed_ps(self.liberty_ps) - self.need_ps


def worst(results):
    """The judged result with the least margin."""
    judged = [result for result in results if not result.refused]
    if not judged:
        raise HoldError("no judged result")
    return min(judged, key=lambda result: result.margin_ps)


def report_lines(results):
    lines = [f"{'case':36s} {'liberty_ps':>10s} {'allowed_ps':>10s} {'need_ps':>8s}  result"]
    for result in results:
        if result.refused:
            lines.append(f"{result.case.key:36s} {'-':>10s} {'-':>10s} {result.need_ps:8.2f}  "
                         "refused, past max_transition")
            continue
        lines.append(f"{result.case.key:36s} {result.liberty_ps:10.2f} {allowed_ps(result.liberty_ps):10.2f} "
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
    points = [(case.check, case.data_ns, case.enable_ns, case.value) for case in cases(table)
              if case.corner == corner["name"]]
    liberty = liberty_needs(library_path, table, points)
    needs = parse_needs(run_deck(folder, search_deck(table, corner, points, netlists)), len(points), folder)
    return [Result(Case(corner["name"], *point), None if stated is None else stated * 1000, need * 1000)
            for point, stated, need in zip(points, liberty, needs)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the bit's setup, hold and pulse-width needs to its Liberty")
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
        sys.exit(f"bit-line check failed to run: {error}")

    unlisted, covered, stale = sort_results(results, listed, {case.key for case in cases(table)})
    lines = report_lines(results)
    refused = sum(result.refused for result in results)
    lines.append(f"least margin {lowest.case.key} {lowest.margin_ps:+.2f} ps")
    lines.append(f"{len(results) - len(unlisted) - len(covered) - refused} passed, {refused} refused past "
                 f"max_transition, {len(unlisted) + len(covered)} failed, {len(covered)} of them listed on the "
                 "pending list")
    lines += [f"pending row {ROW}{key} lists no failing case: remove the row" for key in stale]
    report = Path(args.work) / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if unlisted or stale:
        sys.exit(1)


if __name__ == "__main__":
    main()
