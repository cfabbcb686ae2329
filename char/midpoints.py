# ----------------------------------------------------------------------------
# midpoints.py  Liberty tables against ngspice between grid points
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import libparse, ring, sequential
from char.decks import (CharError, arc_deck, arc_name, disable_deck, enable_deck, load_corners, load_table,
                        number, pair_edges, point_values, run_deck, side_states, subckt_ports)
from char.liberty import arc_when, library_name, output_edge

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
ROW = "project:midpoints:"

# --- tolerances ------------------------------------------------------------------
# Inside the ring operating window a delay has the 1 % interpolation share of the
# ring-agreement budget. A transition is held to 2 % there, because it moves the
# next stage's delay by about a third of its own error. Outside the window the
# tables answer to the 5 % or 2 ps of the sign-off arcs check.

WINDOW_SLEW_NS = 0.08
WINDOW_LOAD_PF = 0.012
WINDOW_PCT = {"delay": 1.0, "transition": 2.0}
WINDOW_PS = 0.25
OUTSIDE_PCT, OUTSIDE_PS = 5.0, 2.0


def listed_misses(path=PENDING, prefix=ROW):
    """Keys after prefix (CELL/ARC here) whose misses stand on the pending list, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} not found")
    listed = {}
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith(prefix):
            if len(fields) < 2:
                raise CharError(f"{path}: row {fields[0]} has no reason")
            listed[fields[0][len(prefix):]] = fields[1]
    return listed


def sort_rows(rows, listed):
    """Failing rows split into listed and unlisted, and listed keys with no failure."""
    failing = [row for row in rows if not row[-1]]
    keys = {f"{row[0]}/{row[2]}" for row in failing}
    unlisted = [row for row in failing if f"{row[0]}/{row[2]}" not in listed]
    covered = [row for row in failing if f"{row[0]}/{row[2]}" in listed]
    stale = sorted(key for key in listed if key not in keys)
    return unlisted, covered, stale


def sort_results(results, listed, known):
    """Of results that carry a case key: unlisted misses, listed misses,
    and listed keys that no longer miss or name no case."""
    misses = [result for result in results if not result.passed]
    unlisted = [result for result in misses if result.case.key not in listed]
    covered = [result for result in misses if result.case.key in listed]
    missed = {result.case.key for result in misses}
    stale = sorted(key for key in listed if key not in missed or key not in known)
    return unlisted, covered, stale


def halfway(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def midpoints(slews, loads):
    """Every midpoint inside the window, the diagonal outside it and its two far corners."""
    slew_mid, load_mid = halfway(slews), halfway(loads)
    points = []
    for i, slew in enumerate(slew_mid):
        for j, load in enumerate(load_mid):
            inside = slew <= WINDOW_SLEW_NS and load <= WINDOW_LOAD_PF
            diagonal = i == j
            corner = (i == 0 and j == len(load_mid) - 1) or (j == 0 and i == len(slew_mid) - 1)
            if inside or diagonal or corner:
                points.append((i, j, slew, load))
    return points


def in_window(slew, load):
    return slew <= WINDOW_SLEW_NS and load <= WINDOW_LOAD_PF


def limit(reference_ns, slew, load, kind, ring=True):
    """Allowed difference in ns at a point, for a cell_ or _transition table.

    Only arcs that switch in a ring (combinational ones) take the window's share.
    """
    if ring and in_window(slew, load):
        share = WINDOW_PCT["delay" if kind.startswith("cell_") else "transition"]
        return max(abs(reference_ns) * share / 100, WINDOW_PS / 1000)
    return max(abs(reference_ns) * OUTSIDE_PCT / 100, OUTSIDE_PS / 1000)


def judge(table_ns, spice_ns, slew, load, kind, ring=True):
    if kind not in KINDS:
        raise CharError(f"unknown table {kind}")
    if not (math.isfinite(table_ns) and math.isfinite(spice_ns)):
        raise CharError(f"{kind} not a number at slew {slew} load {load}")
    if kind.endswith("transition") and not (spice_ns > 0 and table_ns > 0):
        raise CharError(f"non-positive {kind} at slew {slew} load {load}: table {table_ns}, ngspice {spice_ns}")
    allowed = limit(spice_ns, slew, load, kind, ring)
    return abs(table_ns - spice_ns) <= allowed, allowed


def disable_values(lines, where):
    """(i, j, values) a point from the OFF lines of a disable deck, rise and fall joined."""
    points = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 6 or fields[0] != "OFF" or fields[3] not in ("rise", "fall"):
            raise CharError(f"{where}: unparsed line {line!r}")
        values = points.setdefault((int(fields[1]), int(fields[2])), {})
        values[f"cell_{fields[3]}"] = number(fields[4], where) * 1e9
        values[f"{fields[3]}_transition"] = number(fields[5], where) * 1e9
    found = []
    for (i, j), values in points.items():
        if set(values) != set(KINDS):
            raise CharError(f"{where}: point {i} {j} lacks an edge")
        found.append((i, j, values))
    return found


def offstate_capacitance(library, cell, output):
    """Rise and fall capacitance in pF of an output pin, which its load axis includes, as a timer adds it."""
    try:
        return {edge: ring.own_capacitance(library, cell, output, edge) for edge in ("rise", "fall")}
    except ring.RingError as error:
        raise CharError(str(error)) from None


def compare_arc(arguments, place=midpoints):
    """Rows of (cell, corner, arc, table, slew, load, table ns, ngspice ns, allowed ns, ok) at the
    points that place picks from the slew and external load axes."""
    cell, entry, corner, arc, netlist, folder, library_path = arguments
    library = libparse.read(library_path)
    kind_of_arc = arc.get("type", "combinational")
    tables = {kind: libparse.timing_table(library, cell, arc["output"], arc["pin"], kind, kind_of_arc,
                                          arc_when(arc))
              for kind in KINDS}

    # A three-state table is indexed by total load, so it is simulated with the pin's own share taken off.
    own = offstate_capacitance(library, cell, arc["output"])
    loads = [load - own["rise"] for load in tables["cell_rise"].index_2]
    if not loads[0] > 0:
        raise CharError(f"{cell} {arc['output']}: first total load {tables['cell_rise'].index_2[0]} pF "
                        f"is not above the pin's own {own['rise']} pF")
    points = place(tables["cell_rise"].index_1, loads)
    ports = subckt_ports(netlist, cell)
    kind = kind_of_arc
    side = side_states(entry, arc)
    if kind == "combinational":
        lines = run_deck(folder, arc_deck(cell, netlist, corner, arc, side, ports, None, points))
        found = [point_values(line, corner, arc, load, folder)
                 for line, (_, _, _, load) in zip(lines, points)]
    elif kind == "three_state_enable":
        lines = pair_edges(run_deck(folder, enable_deck(cell, netlist, corner, arc, side, ports, None,
                                                        points)), folder)
        found = [point_values(line, corner, arc, load, folder)
                 for line, (_, _, _, load) in zip(lines, points)]
    elif kind == "rising_edge":
        lines = pair_edges(run_deck(folder, sequential.edge_deck(cell, netlist, corner, arc, entry["latch"],
                                                                 side, ports, None, points)), folder)
        judged = dict(arc, sense="positive_unate")
        found = [point_values(line, corner, judged, load, folder)
                 for line, (_, _, _, load) in zip(lines, points)]
    elif kind == "three_state_disable":
        lines = run_deck(folder, disable_deck(cell, netlist, corner, arc, side, ports, None, points))
        found = disable_values(lines, folder)
    else:
        raise CharError(f"{cell}: no midpoint check for {kind} arcs")
    if len(found) != len(points):
        raise CharError(f"{folder}: {len(found)} points for {len(points)} midpoints")
    suffixes = {"three_state_enable": "+en", "three_state_disable": "+dis", "rising_edge": "+edge"}
    label = arc_name(entry, arc).replace("_", "-", 1) + suffixes.get(kind, "")
    rows = []
    for (found_i, found_j, values), (i, j, slew, load) in zip(found, points):
        if (found_i, found_j) != (i, j):
            raise CharError(f"{folder}: point {found_i} {found_j} out of order")
        for kind in KINDS:
            table_ns = tables[kind].lookup(slew, load + own[output_edge(kind)])
            ok, allowed = judge(table_ns, values[kind], slew, load, kind, kind_of_arc == "combinational")
            rows.append((cell, corner["name"], label, kind, slew, load,
                         table_ns, values[kind], allowed, ok))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="check Liberty tables between grid points")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/midpoints")
    parser.add_argument("--report", default="build/midpoints/report.txt")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)

    table = load_table()
    corners = load_corners()
    cells = args.cells or [name for name, entry in table.items()
                           if isinstance(entry, dict) and entry.get("arcs")]
    work = []
    for corner in corners.values():
        library_path = Path(args.lib) / f"{library_name(corner)}.lib"
        for cell in cells:
            entry = table.get(cell)
            if not entry or not entry.get("arcs"):
                sys.exit(f"{cell} has no arcs in the characterisation table")
            netlist = (Path(args.extracted) / f"{cell}.spice").resolve()
            for arc in entry["arcs"]:
                kind = arc.get("type", "combinational")
                suffix = "" if kind == "combinational" else "_" + kind.rsplit("_", 1)[1]
                folder = Path(args.work) / corner["name"] / cell / f"{arc_name(entry, arc)}{suffix}"
                work.append((cell, entry, corner, arc, netlist, folder, library_path))

    rows = []
    try:
        with ProcessPoolExecutor(max_workers=args.workers or os.cpu_count()) as pool:
            for result in pool.map(compare_arc, work):
                rows.extend(result)
    except (CharError, libparse.LibertyError) as error:
        sys.exit(f"midpoint check failed to run: {error}")

    lines = [f"{'cell':12s} {'corner':6s} {'arc':9s} {'table':16s} {'slew_ns':>8s} {'load_pf':>8s} "
             f"{'table_ps':>9s} {'ngspice_ps':>10s} {'allowed_ps':>10s}  result"]
    for cell, corner, arc, kind, slew, load, table_ns, spice_ns, allowed, ok in rows:
        lines.append(f"{cell:12s} {corner:6s} {arc:9s} {kind:16s} {slew:8.4f} {load:8.4f} "
                     f"{table_ns * 1000:9.2f} {spice_ns * 1000:10.2f} {allowed * 1000:10.2f}  "
                     f"{'pass' if ok else 'FAIL'}")
    try:
        listed = listed_misses()
    except CharError as error:
        sys.exit(f"midpoint check failed to run: {error}")
    unlisted, covered, stale = sort_rows(rows, listed)
    lines.append(f"{len(rows) - len(unlisted) - len(covered)} passed, {len(unlisted) + len(covered)} failed, "
                 f"{len(covered)} of them listed on the pending list")
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if line.endswith("FAIL")) or "no midpoint outside its tolerance")
    for key in stale:
        print(f"pending row {ROW}{key} lists no failing midpoint: remove the row")
    print(lines[-1])
    if unlisted or stale or not rows:
        sys.exit(1)


if __name__ == "__main__":
    main()
