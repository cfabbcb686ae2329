# ----------------------------------------------------------------------------
# paths.py  OpenSTA against ngspice on mixed paths
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from char import libparse
from char.decks import (DELAY_AT, DRIVE_NS_PER_PF, INTRINSIC_NS, SETTLE, SLEW_HIGH, SLEW_LOW,
                        CharError, header, load_corners, load_table, number, run_deck, side_states,
                        subckt_ports)
from char.liberty import library_name
from char.midpoints import PENDING, listed_misses

ROOT = Path(__file__).resolve().parents[1]
PATHS = ROOT / "char" / "paths.toml"
ROW = "project:paths:"

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
SENSES = {"negative_unate": True, "positive_unate": False}

STA = "sta"
NGSPICE = "ngspice"

# --- timer settings ------------------------------------------------------------
# A latch path is clocked from ENABLE_PORT, open for the first half of the period,
# and its input arrives INPUT_DELAY_NS after the opening edge. The enable path to
# a latch output then arrives well before the data, so the latest arrival at
# every stage comes from the path input.

ENABLE_PORT     = "enable"
ENABLE_PERIOD   = 100.0     # ns
INPUT_DELAY_NS  = 2.0
STA_RESOLUTION  = 1e-6      # ns, the six decimals of get_property

# --- simulation settings --------------------------------------------------------

START_NS        = 0.02
MAX_STEP_NS     = 0.001
PIN_PF          = 0.01      # window allowance a driven input pin, above any pin of the library


class PathError(Exception):
    pass


# --- path table ----------------------------------------------------------------

@dataclass
class Load:
    cell: str
    pin: str
    tie: dict


@dataclass
class Stage:
    cell: str
    pin: str
    output: str
    inverting: bool
    tie: dict
    loads: list = field(default_factory=list)
    settle_ns: float = INTRINSIC_NS
    settle_ns_per_pf: float = DRIVE_NS_PER_PF


@dataclass
class TimedPath:
    name: str
    slew_ns: float
    load_pf: float
    stages: list


def positive(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise PathError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def check_ties(cell, entry, pin, tie, where):
    """Every other input of the cell at a rail, and complement lines opposite their partners."""
    inputs = entry.get("inputs", [])
    if pin not in inputs:
        raise PathError(f"{where}: {pin} is not an input of {cell}")
    if not isinstance(tie, dict):
        raise PathError(f"{where}: tie must be a table of pin levels")
    for name, level in tie.items():
        if name not in inputs or name == pin:
            raise PathError(f"{where}: {cell} has no other input {name} to tie")
        if level not in (0, 1) or isinstance(level, bool):
            raise PathError(f"{where}: {name} tied to {level!r}, not 0 or 1")
    untied = [name for name in inputs if name != pin and name not in tie]
    if untied:
        raise PathError(f"{where}: {cell} input {', '.join(untied)} left untied")
    for name, partner in entry.get("complements", {}).items():
        if tie.get(name) == tie.get(partner):
            raise PathError(f"{where}: {name} must be tied opposite {partner}")


def stage_arc(cell, entry, pin, output, tie, where):
    arcs = [arc for arc in entry.get("arcs", [])
            if arc["pin"] == pin and arc["output"] == output
            and arc.get("type", "combinational") == "combinational"]
    if len(arcs) != 1:
        raise PathError(f"{where}: {cell} has {len(arcs)} combinational arcs from {pin} to {output}")
    arc = arcs[0]
    if arc["sense"] not in SENSES:
        raise PathError(f"{where}: {cell} {pin} to {output} is {arc['sense']}, not unate")
    for name, level in side_states(entry, arc).items():
        if tie.get(name) != level:
            raise PathError(f"{where}: {cell} {pin} to {output} is characterised with {name} at "
                            f"{level}, but the path ties it to {tie.get(name)}")
    return arc


def build_path(entry, table):
    where = f"path {entry.get('name', '(no name)')}"
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise PathError(f"{where}: a path needs a name of letters, digits and underscores")
    slew, load = positive(entry, "slew_ns", where), positive(entry, "load_pf", where)
    stages = []
    for position, item in enumerate(entry.get("stages", []), 1):
        at = f"{where} stage {position}"
        cell = item.get("cell")
        cell_entry = table.get(cell)
        if not isinstance(cell_entry, dict) or not cell_entry.get("arcs"):
            raise PathError(f"{at}: {cell} has no arcs in the characterisation table")
        tie = item.get("tie", {})
        check_ties(cell, cell_entry, item.get("pin"), tie, at)
        arc = stage_arc(cell, cell_entry, item["pin"], item.get("output"), tie, at)
        loads = []
        for slot, load_item in enumerate(item.get("loads", []), 1):
            load_at = f"{at} load {slot}"
            load_cell = load_item.get("cell")
            load_entry = table.get(load_cell)
            if not isinstance(load_entry, dict) or "inputs" not in load_entry:
                raise PathError(f"{load_at}: {load_cell} is not in the characterisation table")
            load_tie = load_item.get("tie", {})
            check_ties(load_cell, load_entry, load_item.get("pin"), load_tie, load_at)
            loads.append(Load(load_cell, load_item["pin"], dict(load_tie)))
        stages.append(Stage(cell, item["pin"], item["output"], SENSES[arc["sense"]], dict(tie), loads,
                            arc.get("settle_ns", INTRINSIC_NS),
                            arc.get("settle_ns_per_pf", DRIVE_NS_PER_PF)))
    if not stages:
        raise PathError(f"{where}: no stages")
    return TimedPath(name, slew, load, stages)


def load_paths(path=PATHS, table=None):
    """The error limit in % and the paths of the path table."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} not found")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise PathError(f"{path}: {error}") from None
    table = load_table() if table is None else table
    limit = positive(data.get("check", {}), "error_pct", f"{path} [check]")
    paths = [build_path(entry, table) for entry in data.get("path", [])]
    if not paths:
        raise PathError(f"{path} names no path")
    names = [item.name for item in paths]
    if len(set(names)) != len(names):
        raise PathError(f"{path}: a path name is used twice")
    return limit, paths


def uncovered(paths, table):
    """Cells with arcs that no path stage times."""
    timed = {stage.cell for item in paths for stage in item.stages}
    return sorted(name for name, entry in table.items()
                  if isinstance(entry, dict) and entry.get("arcs") and name not in timed)


def output_edge(path, position, edge):
    """Edge at the output of stage position (1 up) after an input edge."""
    inversions = sum(stage.inverting for stage in path.stages[:position])
    return OTHER[edge] if inversions % 2 else edge


def latch_enable(table, cell, tie):
    """The latch enable that the path holds open, if any."""
    latch = table.get(cell, {}).get("latch")
    if latch and tie.get(latch["enable"]) == 1:
        return latch["enable"]
    return None


# --- OpenSTA side ----------------------------------------------------------------
# Inputs are tied with bf_tiehi and bf_tielo, as the block and the rings tie
# theirs, and OpenSTA propagates a tie cell's constant as it does a case analysis.

def instances(path):
    """(instance, cell, input pin, input net, output pin or None, output net, tie) of every cell."""
    found = []
    last = len(path.stages)
    for position, stage in enumerate(path.stages, 1):
        before = "in" if position == 1 else f"n{position - 1}"
        after = "out" if position == last else f"n{position}"
        found.append((f"s{position}", stage.cell, stage.pin, before, stage.output, after, stage.tie))
        for slot, load in enumerate(stage.loads, 1):
            found.append((f"s{position}_load{slot}", load.cell, load.pin, after, None, None, load.tie))
    return found


def clocked(path, table):
    return any(latch_enable(table, cell, tie) for _, cell, _, _, _, _, tie in instances(path))


def sta_netlist(path, table):
    ports = ["in", "out"] + ([ENABLE_PORT] if clocked(path, table) else [])
    inputs = [port for port in ports if port != "out"]
    wires = [f"n{position}" for position in range(1, len(path.stages))] + ["tie_one", "tie_zero"]
    lines = [f"module path_{path.name} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};",
             "  output out;",
             f"  wire {', '.join(wires)};"]
    for name, cell, pin, before, output, after, tie in instances(path):
        enable = latch_enable(table, cell, tie)
        connections = [f".{pin}({before})"]
        for tied, level in tie.items():
            net = ENABLE_PORT if tied == enable else ("tie_one" if level else "tie_zero")
            connections.append(f".{tied}({net})")
        if output:
            connections.append(f".{output}({after})")
        lines.append(f"  {cell} {name} ({', '.join(connections)});")
    lines += ["  bf_tiehi tie_high (.H(tie_one));", "  bf_tielo tie_low (.L(tie_zero));", "endmodule"]
    return "\n".join(lines) + "\n"


def observed_pins(path):
    """Stage 1's input pin, then every stage output pin."""
    pins = [f"s1/{path.stages[0].pin}"]
    pins += [f"s{position}/{stage.output}" for position, stage in enumerate(path.stages, 1)]
    return pins


def sta_script(path, table, library, netlist):
    lines = [f"read_liberty {library}",
             f"read_verilog {netlist}",
             f"link_design path_{path.name}",
             "set_cmd_units -time ns -capacitance pF"]
    if clocked(path, table):
        lines += [f"create_clock -name {ENABLE_PORT} -period {ENABLE_PERIOD:g} "
                  f"-waveform {{0 {ENABLE_PERIOD / 2:g}}} [get_ports {ENABLE_PORT}]",
                  f"set_input_delay {INPUT_DELAY_NS:g} -clock {ENABLE_PORT} [get_ports in]"]
    lines += [f"set_input_transition {path.slew_ns:g} [get_ports in]",
              f"set_load {path.load_pf:g} [get_ports out]"]
    # the reports also bring arrivals up to date; get_property on a pin before
    # any report crashes OpenSTA 3.1.0
    for edge in EDGES:
        lines.append(f"report_checks -unconstrained -{edge}_from [get_ports in] -to [get_ports out] "
                     "-fields {slew cap input_pins} -digits 6")
    for position, pin in enumerate(observed_pins(path)):
        values = " ".join(f"[get_property $pin {name}]" for name in
                          ("arrival_max_rise", "arrival_max_fall", "slew_max_rise", "slew_max_fall"))
        lines += [f"set pin [get_pins {pin}]", f'puts "ARRIVAL {position} {values}"']
    lines.append("exit")
    return "\n".join(lines) + "\n"


def tool(name):
    found = shutil.which(name)
    if not found:
        raise PathError(f"{name} not found on PATH")
    return found


def parse_sta(lines, path, where):
    """{position: (rise arrival, fall arrival, rise slew, fall slew)} in ns from ARRIVAL lines."""
    count = len(path.stages) + 1
    values = {}
    for line in lines:
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise PathError(f"{where}: OpenSTA reported {line.strip()!r}")
        if not line.startswith("ARRIVAL"):
            continue
        fields = line.split()
        if len(fields) != 6 or not fields[1].isdigit():
            raise PathError(f"{where}: unparsed line {line!r}")
        position = int(fields[1])
        if position >= count or position in values:
            raise PathError(f"{where}: unexpected line {line!r}")
        try:
            figures = tuple(number(text, where) for text in fields[2:])
        except CharError as error:
            raise PathError(str(error)) from None
        if not all(math.isfinite(value) for value in figures) or not all(value > 0 for value in figures[2:]):
            raise PathError(f"{where}: arrival or slew out of range in {line!r}")
        values[position] = figures
    missing = [str(position) for position in range(count) if position not in values]
    if missing:
        raise PathError(f"{where}: no arrival of position {', '.join(missing)}")
    return values


def sta_figures(path, values, where):
    """Arrivals after the path input and output slews of every stage, for each input edge."""
    figures = {}
    for edge in EDGES:
        start = values[0][EDGES.index(edge)]
        arrivals, slews = [], []
        for position in range(1, len(path.stages) + 1):
            out_edge = output_edge(path, position, edge)
            arrival = values[position][EDGES.index(out_edge)] - start
            if not arrival > 0:
                raise PathError(f"{where}: stage {position} arrives {arrival:.6g} ns after the path "
                                f"input on a {edge} input, so its latest arrival is not from the input")
            arrivals.append(arrival)
            slews.append(values[position][2 + EDGES.index(out_edge)])
        figures[edge] = (arrivals, slews)
    return figures


def check_library(library):
    """The thresholds that the ngspice ramp and measures assume, and no wire load."""
    try:
        attributes = libparse.read(library).attributes
    except libparse.LibertyError as error:
        raise PathError(str(error)) from None
    expected = {"slew_derate_from_library": 1.0}
    for edge in EDGES:
        expected.update({f"input_threshold_pct_{edge}": DELAY_AT * 100,
                         f"output_threshold_pct_{edge}": DELAY_AT * 100,
                         f"slew_lower_threshold_pct_{edge}": SLEW_LOW * 100,
                         f"slew_upper_threshold_pct_{edge}": SLEW_HIGH * 100})
    for name, value in expected.items():
        try:
            found = float(attributes.get(name, "nan"))
        except ValueError:
            found = float("nan")
        if not abs(found - value) < 1e-9:
            raise PathError(f"{library}: {name} is {attributes.get(name, 'not set')}, not {value:g}")
    for name in ("default_wire_load", "default_wire_load_selection"):
        if name in attributes:
            raise PathError(f"{library}: {name} is set, and the paths are timed without wire load")


def run_sta(path, table, library, folder, binary=STA):
    library = Path(library)
    if not library.is_file():
        raise PathError(f"Liberty file {library} not found")
    check_library(library)
    executable = tool(binary)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "path.v").write_text(sta_netlist(path, table))
    (folder / "path.tcl").write_text(sta_script(path, table, library.resolve(), "path.v"))
    with open(folder / "sta.log", "w") as log:
        result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "path.tcl"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / "sta.log").read_text().splitlines()
    if result.returncode != 0:
        raise PathError(f"OpenSTA ended with code {result.returncode} in {folder}")
    return sta_figures(path, parse_sta(lines, path, folder), folder)


# --- ngspice side ----------------------------------------------------------------

def window_ns(path):
    """Settling time after each input edge, from the stages' own allowances."""
    ramp = path.slew_ns / (SLEW_HIGH - SLEW_LOW)
    total = ramp
    for position, stage in enumerate(path.stages, 1):
        load = path.load_pf if position == len(path.stages) else PIN_PF * (1 + len(stage.loads))
        total += stage.settle_ns + stage.settle_ns_per_pf * load
    return total


def path_deck(path, netlists, ports, corner):
    """One transient: the input rises, settles, falls and settles."""
    vdd = corner["vdd"]
    ramp = path.slew_ns / (SLEW_HIGH - SLEW_LOW)
    settle = window_ns(path)
    fall_at = START_NS + ramp + settle
    stop = fall_at + ramp + settle
    cells = sorted({cell for _, cell, *_ in instances(path)})
    first, *others = cells
    lines = header(f"path {path.name} at {corner['name']}", first, netlists[first], corner)
    lines += [f".include {netlists[cell]}" for cell in others]
    lines.append(f"Vin in 0 PWL(0 0 {START_NS:g}n 0 {START_NS + ramp:.6g}n {vdd:g} "
                 f"{fall_at:.6g}n {vdd:g} {fall_at + ramp:.6g}n 0)")

    for name, cell, pin, before, output, after, tie in instances(path):
        nodes = {pin: before, "VDD": "vdd", "VSS": "vss"}
        nodes.update({tied: "vdd" if level else "vss" for tied, level in tie.items()})
        if output:
            nodes[output] = after
        lines.append(f"X{name} {' '.join(nodes.get(port, f'{name}_{port.lower()}') for port in ports[cell])} "
                     f"{cell}")
    lines += [f"CL out 0 {path.load_pf:g}p", ".control", "set num_threads=1",
              f"tran {MAX_STEP_NS / 10:g}n {stop + 0.01:.6g}n 0 {MAX_STEP_NS:g}n"]

    half, low, high = vdd * DELAY_AT, vdd * SLEW_LOW, vdd * SLEW_HIGH
    for edge, begin, end in (("rise", 0, fall_at), ("fall", fall_at, stop)):
        delay_from = f"td={begin:.6g}n" if begin else ""
        for position in range(1, len(path.stages) + 1):
            node = "out" if position == len(path.stages) else f"n{position}"
            out_edge = output_edge(path, position, edge)
            first_mark, second_mark = (low, high) if out_edge == "rise" else (high, low)
            tag = f"{edge}_{position}"
            lines += [
                f"meas tran d_{tag} trig v(in) val={half:g} {edge}=1 {delay_from} "
                f"targ v({node}) val={half:g} {out_edge}=1 {delay_from}",
                f"meas tran s_{tag} trig v({node}) val={first_mark:g} {out_edge}=1 {delay_from} "
                f"targ v({node}) val={second_mark:g} {out_edge}=1 {delay_from}",
                f"meas tran v_{tag} find v({node}) at={end:.6g}n",
                f'echo "STAGE {edge} {position} $&d_{tag} $&s_{tag} $&v_{tag}" >> points.txt',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_spice(lines, path, corner, where):
    """Arrivals after the path input and output slews in ns, for each input edge."""
    vdd = corner["vdd"]
    count = len(path.stages)
    found = {}
    for line in lines:
        fields = line.split()
        if (len(fields) != 6 or fields[0] != "STAGE" or fields[1] not in EDGES
                or not fields[2].isdigit() or not 1 <= int(fields[2]) <= count):
            raise PathError(f"{where}: unparsed line {line!r}")
        edge, position = fields[1], int(fields[2])
        if (edge, position) in found:
            raise PathError(f"{where}: stage {position} {edge} given twice")
        try:
            delay, slew, level = (number(text, where) for text in fields[3:])
        except CharError as error:
            raise PathError(str(error)) from None
        if not (math.isfinite(delay) and delay > 0 and math.isfinite(slew) and slew > 0):
            raise PathError(f"{where}: stage {position} {edge} delay {delay}, slew {slew}")
        settled = level > (1 - SETTLE) * vdd if output_edge(path, position, edge) == "rise" \
            else level < SETTLE * vdd
        if not settled:
            raise PathError(f"{where}: stage {position} output at {level:.4g} V, not settled after "
                            f"the {edge} input")
        found[(edge, position)] = (delay * 1e9, slew * 1e9)
    figures = {}
    for edge in EDGES:
        missing = [str(position) for position in range(1, count + 1) if (edge, position) not in found]
        if missing:
            raise PathError(f"{where}: no {edge} figures of stage {', '.join(missing)}")
        figures[edge] = ([found[(edge, position)][0] for position in range(1, count + 1)],
                         [found[(edge, position)][1] for position in range(1, count + 1)])
    return figures


def run_spice(path, extracted, corner, folder, binary=NGSPICE):
    tool(binary)
    netlists, ports = {}, {}
    for _, cell, *_ in instances(path):
        netlist = (Path(extracted) / f"{cell}.spice").resolve()
        if not netlist.is_file():
            raise PathError(f"extracted netlist {netlist} not found")
        netlists[cell] = netlist
        try:
            ports[cell] = subckt_ports(netlist, cell)
        except CharError as error:
            raise PathError(str(error)) from None
    try:
        lines = run_deck(folder, path_deck(path, netlists, ports, corner))
    except CharError as error:
        raise PathError(str(error)) from None
    return parse_spice(lines, path, corner, folder)


# --- judging -----------------------------------------------------------------------

def judge(sta_ns, spice_ns, limit_pct):
    """Whether the timer's path delay is within limit_pct of ngspice, and the error in %."""
    if not (math.isfinite(sta_ns) and math.isfinite(spice_ns)):
        raise PathError(f"path delay not a number: OpenSTA {sta_ns}, ngspice {spice_ns}")
    if not spice_ns > 0:
        raise PathError(f"ngspice path delay {spice_ns} ns is not positive")
    error = (sta_ns - spice_ns) / spice_ns * 100
    return abs(error) <= limit_pct, error


@dataclass
class Result:
    path: str
    corner: str
    edge: str
    stages: list            # (cell, arc, sta ns, ngspice ns, sta slew, ngspice slew) a stage
    sta_ns: float
    spice_ns: float
    error_pct: float
    ok: bool

    @property
    def key(self):
        return f"{self.path}/{self.corner}/{self.edge}"


def compare(path, corner_name, sta, spice, limit_pct):
    results = []
    for edge in EDGES:
        sta_arrivals, sta_slews = sta[edge]
        spice_arrivals, spice_slews = spice[edge]
        stages = []
        for position, stage in enumerate(path.stages):
            before_sta = sta_arrivals[position - 1] if position else 0.0
            before_spice = spice_arrivals[position - 1] if position else 0.0
            stages.append((stage.cell, f"{stage.pin}-{stage.output}",
                           sta_arrivals[position] - before_sta, spice_arrivals[position] - before_spice,
                           sta_slews[position], spice_slews[position]))
        ok, error = judge(sta_arrivals[-1], spice_arrivals[-1], limit_pct)
        results.append(Result(path.name, corner_name, edge, stages, sta_arrivals[-1], spice_arrivals[-1],
                              error, ok))
    return results


def worst(results):
    if not results:
        raise PathError("no path results")
    return max(results, key=lambda result: abs(result.error_pct))


def sort_results(results, listed, run, known):
    """Unlisted misses, listed misses, and stale listed keys.

    A key is stale when its path and corner were run and it no longer misses, or
    when it names no path, corner and edge of the table.
    """
    misses = [result for result in results if not result.ok]
    unlisted = [result for result in misses if result.key not in listed]
    covered = [result for result in misses if result.key in listed]
    missing = {result.key for result in misses}
    stale = []
    for key in sorted(listed):
        fields = key.split("/")
        named = len(fields) == 3 and fields[2] in EDGES and (fields[0], fields[1]) in known
        if not named or ((fields[0], fields[1]) in run and key not in missing):
            stale.append(key)
    return unlisted, covered, stale


# --- report --------------------------------------------------------------------------

def report_lines(results, limit_pct):
    lines = [f"{'path':8s} {'corner':6s} {'edge':4s} {'stage':>5s} {'cell':12s} {'arc':7s} "
             f"{'sta_ps':>9s} {'ngspice_ps':>10s} {'error_%':>8s} {'sta_slew':>9s} {'spice_slew':>10s}"]
    for result in results:
        for position, (cell, arc, sta_ns, spice_ns, sta_slew, spice_slew) in enumerate(result.stages, 1):
            error = (sta_ns - spice_ns) / spice_ns * 100 if spice_ns else float("nan")
            lines.append(f"{result.path:8s} {result.corner:6s} {result.edge:4s} {position:5d} {cell:12s} "
                         f"{arc:7s} {sta_ns * 1000:9.2f} {spice_ns * 1000:10.2f} {error:8.2f} "
                         f"{sta_slew * 1000:9.2f} {spice_slew * 1000:10.2f}")
        lines.append(f"{result.path:8s} {result.corner:6s} {result.edge:4s} {'path':>5s} {'':12s} {'':7s} "
                     f"{result.sta_ns * 1000:9.2f} {result.spice_ns * 1000:10.2f} {result.error_pct:8.2f}  "
                     f"limit {limit_pct:g} %  {'pass' if result.ok else 'FAIL'}")
    return lines


def time_path(arguments):
    path, table, corner, library, extracted, folder, limit_pct = arguments
    began = time.monotonic()
    sta = run_sta(path, table, library, Path(folder) / "sta")
    spice = run_spice(path, extracted, corner, Path(folder) / "spice")
    return compare(path, corner["name"], sta, spice, limit_pct), time.monotonic() - began


def main(argv=None):
    parser = argparse.ArgumentParser(description="time mixed paths in OpenSTA and ngspice")
    parser.add_argument("paths", nargs="*", help="path names, all by default")
    parser.add_argument("--lib", default="build/lib", help="folder of the corner Liberty files")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/paths")
    parser.add_argument("--report", help="report file, WORK/report.txt by default")
    parser.add_argument("--corner", action="append", help="corner name, every corner by default")
    parser.add_argument("--table", default=str(PATHS))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)

    try:
        table = load_table()
        limit_pct, paths = load_paths(args.table, table)
        corners = load_corners()
        listed = listed_misses(args.pending, ROW)
        for name in STA, NGSPICE:
            tool(name)
    except (PathError, CharError) as error:
        sys.exit(f"path check failed to run: {error}")
    missing_cells = uncovered(paths, table)
    if missing_cells:
        sys.exit(f"path check failed to run: no path times {', '.join(missing_cells)}")
    chosen = [item for item in paths if not args.paths or item.name in args.paths]
    unknown = sorted(set(args.paths) - {item.name for item in paths})
    corner_names = args.corner or list(corners)
    unknown += sorted(set(corner_names) - set(corners))
    if unknown or not chosen:
        sys.exit(f"path check failed to run: unknown path or corner {', '.join(unknown) or '(none chosen)'}")

    work = []
    for corner_name in corner_names:
        corner = corners[corner_name]
        library = Path(args.lib) / f"{library_name(corner)}.lib"
        for item in chosen:
            work.append((item, table, corner, library, args.extracted,
                         Path(args.work) / corner_name / item.name, limit_pct))

    began = time.monotonic()
    results, times = [], []
    try:
        with ProcessPoolExecutor(max_workers=args.workers or os.cpu_count()) as pool:
            for (item, _, corner, *_), (found, seconds) in zip(work, pool.map(time_path, work)):
                results.extend(found)
                times.append(f"{item.name}/{corner['name']} {seconds:.1f} s")
    except (PathError, CharError, libparse.LibertyError) as error:
        sys.exit(f"path check failed to run: {error}")

    run = {(item.name, name) for item in chosen for name in corner_names}
    known = {(item.name, name) for item in paths for name in corners}
    unlisted, covered, stale = sort_results(results, listed, run, known)
    lines = report_lines(results, limit_pct)
    highest = worst(results)
    lines.append(f"worst {highest.key} {highest.error_pct:+.2f} % "
                 f"(OpenSTA {highest.sta_ns * 1000:.2f} ps, ngspice {highest.spice_ns * 1000:.2f} ps)")
    lines.append("run times " + ", ".join(times) + f", {time.monotonic() - began:.1f} s in all")
    lines.append(f"{len(results) - len(unlisted) - len(covered)} passed, {len(unlisted) + len(covered)} "
                 f"failed, {len(covered)} of them listed on the pending list")
    lines += [f"pending row {ROW}{key} lists no failing path: remove the row" for key in stale]
    report = Path(args.report) if args.report else Path(args.work) / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if unlisted or stale:
        sys.exit(1)


if __name__ == "__main__":
    main()
