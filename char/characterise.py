# ----------------------------------------------------------------------------
# characterise.py  the jobs of every arc, pin and state, run on a pool of workers
# ----------------------------------------------------------------------------

import argparse
import itertools
import json
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import sequential
from char.decks import (CharError, arc_deck, arc_name, capacitance_deck, capacitance_side, disable_deck,
                        enable_deck, independent_inputs, leakage_deck, load_corners, load_table, number,
                        pair_edges, parse_disable, parse_points, run_deck, side_states, subckt_ports)


def job_arc(arguments):
    cell, entry, corner, arc, netlist, folder, index = arguments
    ports = subckt_ports(netlist, cell)
    deck = arc_deck(cell, netlist, corner, arc, side_states(entry, arc), ports, index)
    lines = run_deck(folder, deck)
    return ("arc", cell, corner["name"], arc, parse_points(lines, corner, arc, index, folder))


def job_enable(arguments):
    cell, entry, corner, arc, netlist, folder, index = arguments
    ports = subckt_ports(netlist, cell)
    deck = enable_deck(cell, netlist, corner, arc, side_states(entry, arc), ports, index)
    lines = pair_edges(run_deck(folder, deck), folder)
    return ("arc", cell, corner["name"], arc, parse_points(lines, corner, arc, index, folder))


def job_disable(arguments):
    cell, entry, corner, arc, netlist, folder, index = arguments
    ports = subckt_ports(netlist, cell)
    deck = disable_deck(cell, netlist, corner, arc, side_states(entry, arc), ports, index)
    lines = run_deck(folder, deck)
    return ("arc", cell, corner["name"], arc, parse_disable(lines, index, folder))


def measured_capacitance(cell, entry, corner, pin, netlist, folder, setting, side):
    """Rise and fall charge over swing of pin in pF, with the other inputs at side."""
    ports = subckt_ports(netlist, cell)
    loads = [name for name in entry["function"] if name != pin]
    deck = capacitance_deck(cell, netlist, corner, pin, side, loads, ports, setting)
    lines = run_deck(folder, deck)
    fields = lines[0].split() if len(lines) == 1 else []
    if len(fields) != 3 or fields[0] != "CAP":
        raise CharError(f"{folder}: unparsed capacitance output")
    q_rise, q_fall = (number(field, folder) for field in fields[1:])
    vdd = corner["vdd"]
    return {"rise": abs(q_rise) / vdd * 1e12, "fall": abs(q_fall) / vdd * 1e12}


def job_capacitance(arguments):
    cell, entry, corner, pin, netlist, folder, setting = arguments
    side = capacitance_side(entry, pin)
    return ("capacitance", cell, corner["name"], pin,
            measured_capacitance(cell, entry, corner, pin, netlist, folder, setting, side))


def job_capacitance_off(arguments):
    """The capacitance of an input in the state that the cell table names as its path off."""
    cell, entry, corner, pin, netlist, folder, setting = arguments
    side = dict(capacitance_side(entry, pin), **entry["capacitance_off"][pin])
    return ("capacitance_off", cell, corner["name"], pin,
            measured_capacitance(cell, entry, corner, pin, netlist, folder, setting, side))


def job_leakage(arguments):
    cell, entry, corner, netlist, folder = arguments
    inputs = independent_inputs(entry)
    ports = subckt_ports(netlist, cell)
    lines = run_deck(folder, leakage_deck(cell, netlist, corner, inputs, ports, entry.get("latch")))
    expected = {"".join(str(level) for level in state) or "-"
                for state in itertools.product((0, 1), repeat=len(inputs))}
    states = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[0] != "LEAK" or fields[1] not in expected:
            raise CharError(f"{folder}: unparsed leakage line {line!r}")
        states[fields[1]] = -number(fields[2], folder) * corner["vdd"] * 1e12
    if set(states) != expected:
        raise CharError(f"{folder}: {len(states)} leakage states for {len(inputs)} inputs")
    return ("leakage", cell, corner["name"], None, states)


def jobs(table, corners, cells, extracted, work):
    index = table["index"]
    for corner in corners.values():
        for cell in cells:
            entry = table[cell]
            netlist = (Path(extracted) / f"{cell}.spice").resolve()
            if not netlist.is_file():
                raise CharError(f"extracted netlist {netlist} not found")
            base = Path(work) / corner["name"] / cell
            yield job_leakage, (cell, entry, corner, netlist, base / "leakage")
            if entry.get("kind") in ("tap", "fill"):
                continue
            for arc in entry["arcs"]:
                name = arc_name(entry, arc)
                kind = arc.get("type", "combinational")
                if kind == "combinational":
                    yield job_arc, (cell, entry, corner, arc, netlist, base / name, index)
                elif kind == "three_state_enable":
                    yield job_enable, (cell, entry, corner, arc, netlist, base / f"{name}_enable", index)
                elif kind == "three_state_disable":
                    yield job_disable, (cell, entry, corner, arc, netlist, base / f"{name}_disable", index)
                elif kind == "rising_edge":
                    yield sequential.job_edge, (cell, entry, corner, arc, netlist, base / f"{name}_edge", index)
                else:
                    raise CharError(f"{cell}: no characterisation for {kind} arcs")
            if entry.get("latch"):
                entry = dict(entry, constraint_index=table["constraint"])
                for kind in ("setup", "hold", "pulse"):
                    for value in (1, 0):
                        yield sequential.job_constraint, (cell, entry, corner, kind, value, netlist,
                                                          base / f"{kind}_{value}")
            for pin in list(entry["inputs"]) + list(entry.get("three_state", {})):
                yield job_capacitance, (cell, entry, corner, pin, netlist, base / f"cap_{pin}",
                                        table["capacitance"])
            for pin in entry.get("capacitance_off", {}):
                yield job_capacitance_off, (cell, entry, corner, pin, netlist, base / f"cap_off_{pin}",
                                            table["capacitance"])


def timed(function, arguments):
    """A job's result and the processor seconds of the ngspice runs that it started."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def characterise(cells, extracted="build/extracted", work="build/char", workers=None, cost=None):
    """Tables of every cell at every corner; cost, where given, collects the
    ngspice processor seconds of each cell's jobs by kind."""
    table = load_table()
    corners = load_corners()
    unknown = [cell for cell in cells if cell not in table]
    if unknown:
        raise CharError("cells missing from the characterisation table: " + ", ".join(unknown))
    results = {name: {cell: {"arcs": [], "capacitance": {}, "leakage": {}, "constraints": {}}
                      for cell in cells}
               for name in corners}
    cost = {} if cost is None else cost
    work_list = list(jobs(table, corners, cells, extracted, work))
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [pool.submit(timed, function, arguments) for function, arguments in work_list]
        for future in futures:
            (kind, cell, corner, key, data), seconds = future.result()
            spent = cost.setdefault(cell, {}).setdefault(corner, {})
            spent[kind] = spent.get(kind, 0.0) + seconds
            target = results[corner][cell]
            if kind == "arc":
                target["arcs"].append({"arc": key, "tables": data})
            elif kind == "capacitance":
                target["capacitance"][key] = data
            elif kind == "capacitance_off":
                target.setdefault("capacitance_off", {})[key] = data
            elif kind == "constraint":
                target["constraints"][f"{key[0]}_{key[1]}"] = data
            else:
                target["leakage"] = data
    return table, corners, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the bf cells")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--out", default="build/char/results.json")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--update", action="store_true",
                        help="replace the named cells in an existing results file")
    args = parser.parse_args(argv)
    cells = args.cells or [name for name in load_table() if name.startswith("bf_")]
    out = Path(args.out)
    cost_path = out.with_name("cost.json")
    cost = {}
    try:
        _, _, results = characterise(cells, args.extracted, args.work, args.workers, cost)
        if args.update:
            results = updated(out, results)
            cost = dict(json.loads(cost_path.read_text()) if cost_path.is_file() else {}, **cost)
    except CharError as error:
        sys.exit(f"characterisation failed: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=1))
    cost_path.write_text(json.dumps(cost, indent=1))


def updated(path, results):
    """Earlier results with the cells just characterised put in their place."""
    try:
        earlier = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CharError(f"no earlier results to update in {path}: {error}") from None
    if not isinstance(earlier, dict) or set(earlier) != set(results):
        raise CharError(f"{path} holds corners {sorted(earlier) if isinstance(earlier, dict) else earlier!r}, "
                        f"not {sorted(results)}")
    for corner, cells in results.items():
        earlier[corner].update(cells)
    return earlier


if __name__ == "__main__":
    main()
