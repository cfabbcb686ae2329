# ----------------------------------------------------------------------------
# characterise.py  ngspice runs of every arc, pin and state
# ----------------------------------------------------------------------------

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "char" / "cells.toml"
LIMITS = ROOT / "signoff" / "slices.limits.toml"

SLEW_LOW, SLEW_HIGH = 0.2, 0.8      # 20 % to 80 %
DELAY_AT = 0.5
SETTLE = 0.02                       # output within 2 % of a rail at the end of a window
INTRINSIC_NS = 0.15                 # settling allowance of a one-stage cell, before slew and load


class CharError(Exception):
    pass


# --- inputs ------------------------------------------------------------------

def load_table(path=TABLE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = limits.get("corner")
    if not corners:
        raise CharError(f"{path} names no corner")
    return {corner["name"]: corner for corner in corners}


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


def spice_init():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharError(f"{path} not found")
    return path


# --- decks -------------------------------------------------------------------

def header(title, cell, netlist, corner):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        # the default trtol let steps grow across slow input ramps and moved output slews by 30 %
        ".option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
    ]


def instance(cell, ports, nodes):
    return f"X1 {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell}"


def window(slew_ns, load_pf, intrinsic_ns=INTRINSIC_NS):
    """Settling time after an input ramp, from its slew, the load and the cell's own delay."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    return ramp, intrinsic_ns + 0.5 * ramp + 25.0 * load_pf


def grid(index):
    return [(i, j, slew, load) for i, slew in enumerate(index["slew_ns"])
            for j, load in enumerate(index["load_pf"])]


def arc_deck(cell, netlist, corner, arc, side, ports, index, points=None):
    """One transient a table point: the input rises, settles, falls and settles."""
    vdd = corner["vdd"]
    pin, output = arc["pin"], arc["output"]
    inverting = arc["sense"] == "negative_unate"
    lines = header(f"{cell} {pin} to {output} at {corner['name']}", cell, netlist, corner)
    lines.append(f"V{pin} in 0 PWL(0 0 1 0)")
    nodes = {pin: "in", output: "out", "VDD": "vdd", "VSS": "vss"}
    for name, level in side.items():
        lines.append(f"V{name} side_{name} 0 {vdd if level else 0}")
        nodes[name] = f"side_{name}"
    lines += [instance(cell, ports, nodes), "CL out 0 1f", ".control", "set num_threads=1"]

    first = "fall" if inverting else "rise"
    second = "rise" if inverting else "fall"
    for i, j, slew, load in points or grid(index):
        ramp, settle = window(slew, load, arc.get("settle_ns", INTRINSIC_NS))
        t1 = 0.02 + ramp + settle
        stop = t1 + ramp + settle
        step = max(ramp / 20, 0.0005)
        # sources and load are altered in place, so the netlist is parsed once
        edges = [0, 0, 0.02, 0, 0.02 + ramp, vdd, t1, vdd, t1 + ramp, 0, stop + 1, 0]
        pwl = " ".join(f"{value * 1e-9:.6g}" if position % 2 == 0 else f"{value:g}"
                       for position, value in enumerate(edges))
        lines += [
            f"alter @V{pin}[pwl] = [ {pwl} ]",
            f"alter CL = {load:.6g}p",
            f"tran {step / 10:.4g}n {stop + 0.01:.6g}n 0 {step:.4g}n",
            f"meas tran d_{first} trig v(in) val={vdd * DELAY_AT} rise=1 "
            f"targ v(out) val={vdd * DELAY_AT} {first}=1",
            f"meas tran d_{second} trig v(in) val={vdd * DELAY_AT} fall=1 "
            f"targ v(out) val={vdd * DELAY_AT} {second}=1",
            f"meas tran s_rise trig v(out) val={vdd * SLEW_LOW} rise=1 targ v(out) val={vdd * SLEW_HIGH} rise=1",
            f"meas tran s_fall trig v(out) val={vdd * SLEW_HIGH} fall=1 targ v(out) val={vdd * SLEW_LOW} fall=1",
            f"meas tran q_{first} integ i(VDD) from=0.02n to={t1:.6g}n",
            f"meas tran q_{second} integ i(VDD) from={t1:.6g}n to={stop:.6g}n",
            f"meas tran i_{first} find i(VDD) at={t1:.6g}n",
            f"meas tran i_{second} find i(VDD) at={stop:.6g}n",
            f"meas tran v_{first} find v(out) at={t1:.6g}n",
            f"meas tran v_{second} find v(out) at={stop:.6g}n",
            f'echo "POINT {i} {j} {t1 - 0.02:.6g} {stop - t1:.6g} $&d_rise $&d_fall $&s_rise $&s_fall '
            f'$&q_rise $&q_fall $&i_rise $&i_fall $&v_rise $&v_fall" >> points.txt',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(cell, netlist, corner, pin, side, output_nodes, ports, setting):
    vdd = corner["vdd"]
    ramp, settle = window(setting["slew_ns"], setting["load_pf"])
    t1 = 0.02 + ramp + settle
    stop = t1 + ramp + settle
    lines = header(f"{cell} {pin} capacitance at {corner['name']}", cell, netlist, corner)
    lines.append(f"V{pin} in 0 PWL(0 0 20p 0 {0.02 + ramp:.6g}n {vdd} {t1:.6g}n {vdd} {t1 + ramp:.6g}n 0)")
    nodes = {pin: "in", "VDD": "vdd", "VSS": "vss"}
    for name, level in side.items():
        lines.append(f"V{name} side_{name} 0 {vdd if level else 0}")
        nodes[name] = f"side_{name}"
    for index, name in enumerate(output_nodes):
        nodes[name] = f"out{index}"
        lines.append(f"CL{index} out{index} 0 {setting['load_pf']}p")
    lines += [instance(cell, ports, nodes), ".control", "set num_threads=1",
              f"tran {ramp / 200:.4g}n {stop:.6g}n 0 {ramp / 20:.4g}n",
              f"meas tran q_rise integ i(V{pin}) from=0 to={t1:.6g}n",
              f"meas tran q_fall integ i(V{pin}) from={t1:.6g}n to={stop:.6g}n",
              'echo "CAP $&q_rise $&q_fall" >> points.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, netlist, corner, inputs, ports):
    vdd = corner["vdd"]
    lines = header(f"{cell} leakage at {corner['name']}", cell, netlist, corner)
    nodes = {"VDD": "vdd", "VSS": "vss"}
    for name in inputs:
        lines.append(f"V{name} in_{name} 0 0")
        nodes[name] = f"in_{name}"
    lines += [instance(cell, ports, nodes), ".control", "set num_threads=1"]
    for state in itertools.product((0, 1), repeat=len(inputs)):
        for name, level in zip(inputs, state):
            lines.append(f"alter V{name} dc = {vdd if level else 0}")
        code = "".join(str(level) for level in state)
        lines += ["op", f'echo "LEAK {code or "-"} $&i(VDD)" >> points.txt', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# --- runs --------------------------------------------------------------------

def run_deck(folder, deck):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spice_init(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    with open(folder / "ngspice.out", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.out").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise CharError(f"ngspice failed in {folder}")
    points = folder / "points.txt"
    if not points.is_file():
        raise CharError(f"ngspice wrote no points in {folder}")
    return points.read_text().splitlines()


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CharError(f"{where}: unparsed value {text!r}") from None


def point_values(line, corner, arc, load_pf, where):
    """Delays and slews in ns and energies in pJ from one echoed POINT line."""
    vdd = corner["vdd"]
    fields = line.split()
    if not fields or fields[0] != "POINT" or len(fields) != 15:
        raise CharError(f"{where}: unparsed line {line!r}")
    i, j = int(fields[1]), int(fields[2])
    first_window, second_window = number(fields[3], where), number(fields[4], where)
    d_rise, d_fall, s_rise, s_fall, q_rise, q_fall, i_rise, i_fall, v_rise, v_fall = (
        number(field, where) for field in fields[5:])
    load = load_pf * 1e-12
    inverting = arc["sense"] == "negative_unate"

    # the output must have settled at both window ends
    v_first, v_second = (v_fall, v_rise) if inverting else (v_rise, v_fall)
    if not (v_first < SETTLE * vdd if inverting else v_first > (1 - SETTLE) * vdd):
        raise CharError(f"{where}: output not settled after the first edge at point {i} {j}")
    if not (v_second > (1 - SETTLE) * vdd if inverting else v_second < SETTLE * vdd):
        raise CharError(f"{where}: output not settled after the second edge at point {i} {j}")

    # supply energy less leakage, and less the load's CV2 on a rising output
    windows = {"rise": second_window if inverting else first_window,
               "fall": first_window if inverting else second_window}
    charge = {"rise": q_rise, "fall": q_fall}
    leak = {"rise": i_rise, "fall": i_fall}
    energy = {}
    for edge in ("rise", "fall"):
        supplied = -charge[edge] * vdd
        leaked = -leak[edge] * vdd * windows[edge] * 1e-9
        energy[edge] = supplied - leaked - (load * vdd * vdd if edge == "rise" else 0.0)

    values = {}
    for name, value in (("cell_rise", d_rise), ("cell_fall", d_fall),
                        ("rise_transition", s_rise), ("fall_transition", s_fall)):
        if not value > 0:
            raise CharError(f"{where}: {name} {value} at point {i} {j}")
        values[name] = value * 1e9
    values["rise_power"] = energy["rise"] * 1e12
    values["fall_power"] = energy["fall"] * 1e12
    return i, j, values


def parse_points(lines, corner, arc, index, where):
    """Tables in ns, pJ from the echoed measures of an arc deck."""
    size = (len(index["slew_ns"]), len(index["load_pf"]))
    tables = {name: [[None] * size[1] for _ in range(size[0])]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power", "fall_power")}
    for line in lines:
        fields = line.split()
        if len(fields) < 3 or not (fields[1].isdigit() and fields[2].isdigit()):
            raise CharError(f"{where}: unparsed line {line!r}")
        j = int(fields[2])
        if int(fields[1]) >= size[0] or j >= size[1]:
            raise CharError(f"{where}: point {fields[1]} {fields[2]} is off the table")
        i, j, values = point_values(line, corner, arc, index["load_pf"][j], where)
        for name, value in values.items():
            tables[name][i][j] = value

    for name, rows in tables.items():
        if any(value is None for row in rows for value in row):
            raise CharError(f"{where}: {name} table incomplete")
    return tables


def side_states(cell_table, arc):
    return {name: level for name, level in arc.get("when", {}).items()}


def job_arc(arguments):
    cell, entry, corner, arc, netlist, folder, index = arguments
    ports = subckt_ports(netlist, cell)
    deck = arc_deck(cell, netlist, corner, arc, side_states(entry, arc), ports, index)
    lines = run_deck(folder, deck)
    return ("arc", cell, corner["name"], arc, parse_points(lines, corner, arc, index, folder))


def job_capacitance(arguments):
    cell, entry, corner, pin, netlist, folder, setting = arguments
    ports = subckt_ports(netlist, cell)
    side = {name: 0 for name in entry["inputs"] if name != pin}
    side.update(entry.get("capacitance_when", {}).get(pin, {}))
    deck = capacitance_deck(cell, netlist, corner, pin, side, list(entry["function"]), ports, setting)
    lines = run_deck(folder, deck)
    fields = lines[0].split() if len(lines) == 1 else []
    if len(fields) != 3 or fields[0] != "CAP":
        raise CharError(f"{folder}: unparsed capacitance output")
    q_rise, q_fall = (number(field, folder) for field in fields[1:])
    vdd = corner["vdd"]
    return ("capacitance", cell, corner["name"], pin,
            {"rise": abs(q_rise) / vdd * 1e12, "fall": abs(q_fall) / vdd * 1e12})


def job_leakage(arguments):
    cell, entry, corner, netlist, folder = arguments
    inputs = entry.get("inputs", [])
    ports = subckt_ports(netlist, cell)
    lines = run_deck(folder, leakage_deck(cell, netlist, corner, inputs, ports))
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
                name = f"{arc['pin']}_{arc['output']}"
                yield job_arc, (cell, entry, corner, arc, netlist, base / name, index)
            for pin in entry["inputs"]:
                yield job_capacitance, (cell, entry, corner, pin, netlist, base / f"cap_{pin}",
                                        table["capacitance"])


def characterise(cells, extracted="build/extracted", work="build/char", workers=None):
    table = load_table()
    corners = load_corners()
    unknown = [cell for cell in cells if cell not in table]
    if unknown:
        raise CharError("cells missing from the characterisation table: " + ", ".join(unknown))
    results = {name: {cell: {"arcs": [], "capacitance": {}, "leakage": {}} for cell in cells}
               for name in corners}
    work_list = list(jobs(table, corners, cells, extracted, work))
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [pool.submit(function, arguments) for function, arguments in work_list]
        for future in futures:
            kind, cell, corner, key, data = future.result()
            target = results[corner][cell]
            if kind == "arc":
                target["arcs"].append({"arc": key, "tables": data})
            elif kind == "capacitance":
                target["capacitance"][key] = data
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
    args = parser.parse_args(argv)
    cells = args.cells or [name for name in load_table() if name not in ("index", "capacitance")]
    try:
        _, _, results = characterise(cells, args.extracted, args.work, args.workers)
    except CharError as error:
        sys.exit(f"characterisation failed: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
