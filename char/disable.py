# ----------------------------------------------------------------------------
# disable.py  three-state disable delays against the Liberty
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import libparse
from char.decks import (SLEW_HIGH, SLEW_LOW, CharError, complement_pairs, load_corners, load_table, run_deck,
                        subckt_ports)
from char.liberty import library_name
from char.midpoints import PENDING, listed_misses, sort_results

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "char" / "disable.toml"
ROW = "project:disable:"

# --- method and limit ----------------------------------------------------------
# Two copies of the cell share every input and nothing else. The output of one
# is held PROBE_V above the rail that the driver holds and the other's as far
# below, so the difference of their currents is the driver's conductance. The
# delay runs from the enable at 50 % to the last fall of that conductance
# through OFF_SHARE of its value before the edge.

PROBE_V = 0.05
OFF_SHARE = 0.1
STEP_PS = 1.0
SETTLE_NS = 0.5
LIMIT_PCT, LIMIT_PS = 5.0, 2.0
EDGES = {"fall": 1, "rise": 0}      # Liberty table by the level that the driver holds


class DisableError(Exception):
    pass


# --- cases -------------------------------------------------------------------

@dataclass
class Case:
    cell: str
    corner: str
    slew_ns: float
    edge: str

    @property
    def key(self):
        """cell/corner/enable slew/table"""
        return f"{self.cell}/{self.corner}/{self.slew_ns * 1000:g}ps/cell_{self.edge}"


def load_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise DisableError(f"{path} not found")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DisableError(f"{path}: {error}") from None
    if not isinstance(table.get("corners"), list) or not table["corners"]:
        raise DisableError(f"{path}: corners must name at least one corner")
    slews = table.get("slew_ns")
    if not isinstance(slews, list) or not slews or not all(
            not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0 for value in slews):
        raise DisableError(f"{path}: slew_ns must be a list of positive slews")
    cells = table.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise DisableError(f"{path}: cells must name at least one cell")
    return table


def disable_arc(cell_table, cell):
    """The one three-state disable arc of a cell, and its entry."""
    entry = cell_table.get(cell)
    if not isinstance(entry, dict):
        raise DisableError(f"{cell} is not in the cell table")
    found = [arc for arc in entry.get("arcs", []) if arc.get("type") == "three_state_disable"]
    if len(found) != 1:
        raise DisableError(f"{cell} has {len(found)} three-state disable arcs, not one")
    return entry, found[0]


def cases(table):
    return [Case(cell, corner, slew, edge) for cell in table["cells"] for corner in table["corners"]
            for slew in table["slew_ns"] for edge in EDGES]


# --- deck --------------------------------------------------------------------

def copy_line(name, cell, ports, shared, held, own):
    """One copy: shared inputs, its own held output node, and its own net for every other port."""
    nodes = []
    for port in ports:
        if port in shared:
            nodes.append(shared[port])
        elif port == held[0]:
            nodes.append(held[1])
        else:
            nodes.append(f"{own}_{port.lower()}")
    return f"{name} {' '.join(nodes)} {cell}"


def disable_deck(cell, entry, arc, netlist, corner, slew_ns, edge):
    """Both copies, one enable edge; writes DELAY with the enable-to-off delay in s."""
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    pin, output, data = arc["pin"], arc["output"], arc["data"]
    level = EDGES[edge] * vdd
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    start = SETTLE_NS
    stop = start + ramp + SETTLE_NS

    lines = [f"* {cell} {pin} disabling {output} at {corner['name']}, {slew_ns * 1000:g} ps, cell_{edge}",
             f".lib cornerMOSlv.lib mos_{corner['process']}", f".include {netlist}", f".temp {corner['temp']}",
             f"VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VEN enable 0 PWL(0 {vdd} {start}n {vdd} {start + ramp}n 0)",
             f"VDATA data 0 {level}",
             f"VABOVE above 0 {level + PROBE_V}", f"VBELOW below 0 {level - PROBE_V}"]
    shared = {pin: "enable", data: "data", "VDD": "vdd", "VSS": "vss"}
    for name, value in arc.get("side", {}).items():
        lines.append(f"VS_{name} s_{name.lower()} 0 {vdd if value else 0}")
        shared[name] = f"s_{name.lower()}"
    for complement, partner in complement_pairs(cell).items():
        if complement in ports and partner in shared:
            lines.append(f"BC_{complement} c_{complement.lower()} 0 V={vdd}-v({shared[partner]})")
            shared[complement] = f"c_{complement.lower()}"
    unset = [port for port in ports if port not in shared and port != output
             and port in entry.get("inputs", [])]
    if unset:
        raise DisableError(f"{cell} inputs {', '.join(unset)} have no level")
    lines += [copy_line("XA", cell, ports, shared, (output, "above"), "a"),
              copy_line("XB", cell, ports, shared, (output, "below"), "b"),
              ".control", "set num_threads=1",
              f"tran {STEP_PS / 10:g}p {stop}n 0 {STEP_PS:g}p",
              "let conductance = abs(i(VABOVE) - i(VBELOW))",
              f"meas tran g_held find conductance at={start}n",
              f"let off_mark = {OFF_SHARE} * g_held",
              f"meas tran delay trig v(enable) val={vdd / 2} fall=1 targ conductance val=$&off_mark fall=last",
              'echo "DELAY $&delay" > points.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_delay(lines, where):
    if len(lines) != 1 or len(lines[0].split()) != 2 or lines[0].split()[0] != "DELAY":
        raise DisableError(f"{where}: unparsed result {lines!r}")
    try:
        value = float(lines[0].split()[1])
    except ValueError:
        raise DisableError(f"{where}: unparsed delay {lines[0]!r}") from None
    if not math.isfinite(value):
        raise DisableError(f"{where}: delay not a number")
    return value


# --- Liberty -------------------------------------------------------------------

def liberty_delay(library, cell, arc, slew_ns, edge):
    """The disable delay in ns of the Liberty, at the first load of its flat tables."""
    table = libparse.timing_table(library, cell, arc["output"], arc["pin"], f"cell_{edge}",
                                  timing_type="three_state_disable")
    return table.lookup(slew_ns, table.index_2[0])


# --- judge -------------------------------------------------------------------

def judge(liberty_ps, spice_ps):
    """Whether the Liberty's delay lies within 5 % or 2 ps of ngspice, either way."""
    if not (math.isfinite(liberty_ps) and math.isfinite(spice_ps)):
        raise DisableError(f"delay not a number: Liberty {liberty_ps}, ngspice {spice_ps}")
    return abs(liberty_ps - spice_ps) <= max(LIMIT_PS, abs(spice_ps) * LIMIT_PCT / 100)


@dataclass
class Result:
    case: Case
    liberty_ps: float
    spice_ps: float

    @property
    def passed(self):
        return judge(self.liberty_ps, self.spice_ps)

    @property
    def error_ps(self):
        return self.liberty_ps - self.spice_ps


def worst(results):
    """The result with the largest error either way."""
    if not results:
        raise DisableError("no disable result")
    return max(results, key=lambda result: abs(result.error_ps))


# --- run ---------------------------------------------------------------------

def run_case(arguments):
    case, library_path, extracted, folder = arguments
    cell_table = load_table()
    entry, arc = disable_arc(cell_table, case.cell)
    corner = load_corners()[case.corner]
    netlist = (Path(extracted) / f"{case.cell}.spice").resolve()
    if not netlist.is_file():
        raise DisableError(f"extracted netlist {netlist} not found")
    stated = liberty_delay(libparse.read(library_path), case.cell, arc, case.slew_ns, case.edge)
    deck = disable_deck(case.cell, entry, arc, netlist, corner, case.slew_ns, case.edge)
    found = parse_delay(run_deck(folder, deck), folder)
    return Result(case, stated * 1000, found * 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold three-state disable delays to the Liberty")
    parser.add_argument("--lib", default="build/lib", help="folder of the corner Liberty files")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/disable")
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)

    try:
        table = load_cases(args.cases)
        corners = load_corners()
        unknown = [name for name in table["corners"] if name not in corners]
        if unknown:
            raise DisableError(f"unknown corner {', '.join(unknown)}")
        cell_table = load_table()
        for cell in table["cells"]:
            disable_arc(cell_table, cell)
        listed = listed_misses(args.pending, ROW)
        found = cases(table)
        work = [(case, Path(args.lib) / f"{library_name(corners[case.corner])}.lib", args.extracted,
                 Path(args.work) / case.key.replace("/", "_")) for case in found]
        with ProcessPoolExecutor(max_workers=min(len(work), os.cpu_count())) as pool:
            results = list(pool.map(run_case, work))
        largest = worst(results)
    except (DisableError, CharError, libparse.LibertyError) as error:
        sys.exit(f"disable check failed to run: {error}")

    unlisted, covered, stale = sort_results(results, listed, {case.key for case in found})
    lines = [f"{'case':34s} {'liberty_ps':>10s} {'ngspice_ps':>10s} {'error_ps':>9s}  result"]
    for result in results:
        lines.append(f"{result.case.key:34s} {result.liberty_ps:10.2f} {result.spice_ps:10.2f} "
                     f"{result.error_ps:+9.2f}  {'pass' if result.passed else 'FAIL'}")
    lines.append(f"largest error {largest.case.key} {largest.error_ps:+.2f} ps")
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
