# ----------------------------------------------------------------------------
# decks.py  ngspice decks of arcs, pins and states, and their parsers
# ----------------------------------------------------------------------------

import functools
import itertools
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "char" / "cells.toml"
LIMITS = ROOT / "signoff" / "slices.limits.toml"

SLEW_LOW, SLEW_HIGH = 0.2, 0.8      # 20 % to 80 %
DELAY_AT = 0.5
SETTLE = 0.02                       # output within 2 % of a rail at the end of a window
INTRINSIC_NS = 0.15                 # settling allowance of a one-stage cell, before slew and load
DRIVE_NS_PER_PF = 25.0              # settling allowance for the load of a drive-1 output
DISABLE_PROBE = 0.05                # a disabled output is held this far either side of its driven rail
DISABLE_OFF = 0.1                   # a driver is off at a tenth of its held conductance
# a twentieth of a slow enable ramp as the largest step moved a turn-off by up to 7.5 ps
DISABLE_STEP_NS = 0.005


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


def hold_inputs(lines, nodes, side, vdd):
    """A DC source for each side input, at its rail."""
    for name, level in side.items():
        lines.append(f"V{name} side_{name} 0 {vdd if level else 0}")
        nodes[name] = f"side_{name}"


def pairs(entry):
    """Each input that the row drives as the complement of another, both ways round."""
    found = {}
    for pin, partner in entry.get("complements", {}).items():
        found[pin], found[partner] = partner, pin
    return found


@functools.cache
def complement_pairs(cell):
    return pairs(load_table().get(cell, {}))


def independent_inputs(entry):
    """Inputs less those that only ever carry the complement of another."""
    return [name for name in entry.get("inputs", []) if name not in entry.get("complements", {})]


def capacitance_side(entry, pin):
    """Levels of the other inputs while the capacitance of pin is taken. Every
    independent input is low unless the cell table says otherwise, and the
    complements are left unset, so that they follow their partners."""
    partner = pairs(entry).get(pin)
    side = {name: 0 for name in independent_inputs(entry) if name not in (pin, partner)}
    side.update(entry.get("capacitance_when", {}).get(pin, {}))
    return side


def instance(cell, ports, nodes):
    """The cell's instance line; an unset complement input follows its partner
    through an ideal inverting source."""
    lines = []
    for pin, partner in complement_pairs(cell).items():
        if pin in ports and pin not in nodes and partner in nodes:
            nodes[pin] = f"bar_{pin}"
            lines.append(f"B{pin} bar_{pin} 0 V=v(vdd)-v({nodes[partner]})")
    lines.append(f"X1 {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell}")
    return "\n".join(lines)


def window(slew_ns, load_pf, intrinsic_ns=INTRINSIC_NS, ns_per_pf=DRIVE_NS_PER_PF):
    """Settling time after an input ramp, from its slew, the load and the cell's own delay."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    return ramp, intrinsic_ns + 0.5 * ramp + ns_per_pf * load_pf


def arc_window(arc, slew_ns, load_pf):
    return window(slew_ns, load_pf, arc.get("settle_ns", INTRINSIC_NS),
                  arc.get("settle_ns_per_pf", DRIVE_NS_PER_PF))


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
    hold_inputs(lines, nodes, side, vdd)
    lines += [instance(cell, ports, nodes), "CL out 0 1f", ".control", "set num_threads=1"]

    first = "fall" if inverting else "rise"
    second = "rise" if inverting else "fall"
    for i, j, slew, load in points or grid(index):
        ramp, settle = arc_window(arc, slew, load)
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


def edge_measures(trigger, edge_name, start, stop, vdd, i, j):
    """Measures of one output edge after a rising trigger, echoed as an EDGE line."""
    low, high = (SLEW_LOW, SLEW_HIGH) if edge_name == "rise" else (SLEW_HIGH, SLEW_LOW)
    return [
        f"meas tran d_{edge_name} trig v({trigger}) val={vdd * DELAY_AT} rise=1 "
        f"targ v(out) val={vdd * DELAY_AT} {edge_name}=1",
        f"meas tran s_{edge_name} trig v(out) val={vdd * low} {edge_name}=1 "
        f"targ v(out) val={vdd * high} {edge_name}=1",
        f"meas tran q_{edge_name} integ i(VDD) from={start:.6g}n to={stop:.6g}n",
        f"meas tran i_{edge_name} find i(VDD) at={stop:.6g}n",
        f"meas tran v_{edge_name} find v(out) at={stop:.6g}n",
        f'echo "EDGE {i} {j} {edge_name} {stop - start:.6g} $&d_{edge_name} $&s_{edge_name} '
        f'$&q_{edge_name} $&i_{edge_name} $&v_{edge_name}" >> points.txt',
        "destroy all",
    ]


def enable_deck(cell, netlist, corner, arc, side, ports, index, points=None):
    """Two transients a table point: the enable rises with the data high, then low.

    The output is held at the other rail until the enable edge starts, then released.
    """
    vdd = corner["vdd"]
    pin, output, data = arc["pin"], arc["output"], arc["data"]
    lines = header(f"{cell} {pin} enabling {output} at {corner['name']}", cell, netlist, corner)
    lines += [f"V{pin} in 0 PWL(0 0 1 0)", f"V{data} data 0 0",
              "Vhold_low hold_low 0 PWL(0 0 1 0)", "Vhold_high hold_high 0 PWL(0 0 1 0)",
              "Bhold_low out 0 i=v(hold_low)*v(out)", "Bhold_high out 0 i=v(hold_high)*(v(out)-{vdd})"]
    nodes = {pin: "in", output: "out", data: "data", "VDD": "vdd", "VSS": "vss"}
    hold_inputs(lines, nodes, side, vdd)
    lines += [instance(cell, ports, nodes), "CL out 0 1f", ".control", "set num_threads=1"]

    for i, j, slew, load in points or grid(index):
        ramp, settle = arc_window(arc, slew, load)
        stop = 0.02 + ramp + settle
        step = max(ramp / 20, 0.0005)
        edge = " ".join(f"{value * 1e-9:.6g} {level:g}" for value, level in
                        ((0, 0), (0.02, 0), (0.02 + ramp, vdd), (stop + 1, vdd)))
        release = " ".join(f"{value * 1e-9:.6g} {level:g}" for value, level in
                           ((0, 1), (0.015, 1), (0.019, 0), (stop + 1, 0)))
        for edge_name, level, hold in (("rise", vdd, "hold_low"), ("fall", 0, "hold_high")):
            other = "hold_high" if hold == "hold_low" else "hold_low"
            lines += [
                f"alter @V{pin}[pwl] = [ {edge} ]",
                f"alter V{data} dc = {level:g}",
                f"alter @V{hold}[pwl] = [ {release} ]",
                f"alter @V{other}[pwl] = [ 0 0 {(stop + 1) * 1e-9:.6g} 0 ]",
                f"alter CL = {load:.6g}p",
                f"tran {step / 10:.4g}n {stop + 0.01:.6g}n 0 {step:.4g}n",
            ] + edge_measures("in", edge_name, 0.02, stop, vdd, i, j)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def disable_deck(cell, netlist, corner, arc, side, ports, index, points=None):
    """Two transients an enable slew: the enable falls with the driver holding the output high, then low.

    Two copies of the cell share every input and nothing else. One output is held DISABLE_PROBE above
    the rail that the driver holds and the other as far below, so the difference of
    their currents is the driver's conductance alone: currents through the cell's
    own capacitance, from the enable edge among them, are the same in both and
    cancel. No load takes part, so the tables hold the driver turning off and are
    flat in load. The delay runs from the enable at 50 % to the conductance falling
    to DISABLE_OFF of its held value, and the transition is the time that it takes
    from 80 % to 20 % of that value.
    """
    vdd = corner["vdd"]
    pin, output, data = arc["pin"], arc["output"], arc["data"]
    lines = header(f"{cell} {pin} disabling {output} at {corner['name']}", cell, netlist, corner)
    lines += [f"V{pin} in 0 PWL(0 0 1 0)", f"V{data} data 0 0", "Vabove above 0 0", "Vbelow below 0 0"]
    nodes = {pin: "in", output: "above", data: "data", "VDD": "vdd", "VSS": "vss"}
    hold_inputs(lines, nodes, side, vdd)
    first = instance(cell, ports, nodes)
    # the second copy shares the inputs only: its other outputs get nets of their own
    twin = dict(nodes, **{output: "below"})
    twin.update({port: f"twin_{port.lower()}" for port in ports if port not in twin})
    second = instance(cell, ports, twin).split("\n")[-1].replace("X1 ", "X2 ", 1)
    lines += [first, second, ".control", "set num_threads=1"]

    # no load takes part, so each slew is simulated once for every point that has it
    by_slew = {}
    for i, j, slew, _ in points or grid(index):
        by_slew.setdefault(slew, []).append((i, j))
    for slew, places in by_slew.items():
        ramp, settle = arc_window(arc, slew, 0.0)
        start = 0.02 + settle
        stop = start + ramp + settle
        step = min(max(ramp / 20, 0.0005), DISABLE_STEP_NS)
        edge = " ".join(f"{value * 1e-9:.6g} {level:g}" for value, level in
                        ((0, vdd), (start, vdd), (start + ramp, 0), (stop + 1, 0)))
        # a driver holding the output high turns off in cell_fall, one holding it low in cell_rise
        for edge_name, level in (("fall", vdd), ("rise", 0)):
            lines += [
                f"alter @V{pin}[pwl] = [ {edge} ]",
                f"alter V{data} dc = {level:g}",
                f"alter Vabove dc = {level + DISABLE_PROBE:.6g}",
                f"alter Vbelow dc = {level - DISABLE_PROBE:.6g}",
                f"tran {step / 10:.4g}n {stop + 0.01:.6g}n 0 {step:.4g}n",
                "let conductance = abs(i(Vabove) - i(Vbelow))",
                f"meas tran g_held find conductance at={start:.6g}n",
                f"let off_mark = {DISABLE_OFF} * g_held",
                f"let high_mark = {SLEW_HIGH} * g_held",
                f"let low_mark = {SLEW_LOW} * g_held",
                f"meas tran d_{edge_name} trig v(in) val={vdd * DELAY_AT} fall=1 "
                "targ conductance val=$&off_mark fall=last",
                f"meas tran s_{edge_name} trig conductance val=$&high_mark fall=last "
                "targ conductance val=$&low_mark fall=last",
            ] + [f'echo "OFF {i} {j} {edge_name} $&d_{edge_name} $&s_{edge_name}" >> points.txt'
                 for i, j in places] + ["destroy all"]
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
    hold_inputs(lines, nodes, side, vdd)
    for index, name in enumerate(output_nodes):
        nodes[name] = f"out{index}"
        lines.append(f"CL{index} out{index} 0 {setting['load_pf']}p")
    lines += [instance(cell, ports, nodes), ".control", "set num_threads=1",
              f"tran {ramp / 200:.4g}n {stop:.6g}n 0 {ramp / 20:.4g}n",
              f"meas tran q_rise integ i(V{pin}) from=0 to={t1:.6g}n",
              f"meas tran q_fall integ i(V{pin}) from={t1:.6g}n to={stop:.6g}n",
              'echo "CAP $&q_rise $&q_fall" >> points.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, netlist, corner, inputs, ports, latch=None):
    """Supply current in every input state; a latch first stores its data level.

    A closed latch has two stable states at DC, so its state is written with the
    enable open before the inputs take their levels, and read at the end of a
    transient instead of from an operating point.
    """
    vdd = corner["vdd"]
    lines = header(f"{cell} leakage at {corner['name']}", cell, netlist, corner)
    nodes = {"VDD": "vdd", "VSS": "vss"}
    for name in inputs:
        lines.append(f"V{name} in_{name} 0 PWL(0 0 1 0)" if latch else f"V{name} in_{name} 0 0")
        nodes[name] = f"in_{name}"
    lines += [instance(cell, ports, nodes), ".control", "set num_threads=1"]
    for state in itertools.product((0, 1), repeat=len(inputs)):
        code = "".join(str(level) for level in state)
        if latch:
            levels = dict(zip(inputs, state))
            for name, level in levels.items():
                early = vdd if name == latch["enable"] else (vdd if level else 0)
                late = vdd if level else 0
                lines.append(f"alter @V{name}[pwl] = [ 0 {early:g} 1e-09 {early:g} 1.02e-09 {late:g} 1 {late:g} ]")
            # the closed latch settles over hundreds of nanoseconds after the write
            lines += ["tran 100p 2u", "meas tran leak find i(VDD) at=1.99u",
                      f'echo "LEAK {code or "-"} $&leak" >> points.txt', "destroy all"]
        else:
            for name, level in zip(inputs, state):
                lines.append(f"alter V{name} dc = {vdd if level else 0}")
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


def pair_edges(lines, where):
    """POINT lines from the EDGE lines of an enable deck, rise then fall of each point."""
    points = []
    if len(lines) % 2:
        raise CharError(f"{where}: odd number of edge lines")
    for rise, fall in zip(lines[0::2], lines[1::2]):
        first, second = rise.split(), fall.split()
        if (len(first) != 10 or len(second) != 10 or first[0] != "EDGE" or second[0] != "EDGE"
                or first[3] != "rise" or second[3] != "fall" or first[1:3] != second[1:3]):
            raise CharError(f"{where}: unparsed edge lines {rise!r} {fall!r}")
        d_rise, s_rise, q_rise, i_rise, v_rise = first[5:]
        d_fall, s_fall, q_fall, i_fall, v_fall = second[5:]
        points.append(" ".join(["POINT", first[1], first[2], first[4], second[4], d_rise, d_fall,
                                s_rise, s_fall, q_rise, q_fall, i_rise, i_fall, v_rise, v_fall]))
    return points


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

    # a slow input edge can leave a delay below zero, which Liberty allows
    values = {}
    for name, value in (("cell_rise", d_rise), ("cell_fall", d_fall),
                        ("rise_transition", s_rise), ("fall_transition", s_fall)):
        if not math.isfinite(value) or (name.endswith("transition") and not value > 0):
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


def arc_name(entry, arc):
    """PIN_OUTPUT, with the sense added where the cell has another arc of that pin, output and type."""
    name = f"{arc['pin']}_{arc['output']}"
    twins = [other for other in entry.get("arcs", [])
             if (other["pin"], other["output"], other.get("type")) == (arc["pin"], arc["output"], arc.get("type"))]
    return name + f"_{arc['sense'].split('_')[0]}" if len(twins) > 1 else name


def side_states(cell_table, arc):
    """Levels of the other inputs: the arc's simulation side, else its Liberty when."""
    return dict(arc.get("side", arc.get("when", {})))


def parse_disable(lines, index, where):
    """Delay and transition tables in ns from the OFF lines of a disable deck."""
    size = (len(index["slew_ns"]), len(index["load_pf"]))
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    tables = {name: [[None] * size[1] for _ in range(size[0])] for name in names}
    for line in lines:
        fields = line.split()
        if (len(fields) != 6 or fields[0] != "OFF" or not (fields[1].isdigit() and fields[2].isdigit())
                or fields[3] not in ("rise", "fall")):
            raise CharError(f"{where}: unparsed line {line!r}")
        i, j = int(fields[1]), int(fields[2])
        if i >= size[0] or j >= size[1]:
            raise CharError(f"{where}: point {i} {j} is off the table")
        delay, transition = number(fields[4], where), number(fields[5], where)
        if not math.isfinite(delay) or not transition > 0:
            raise CharError(f"{where}: disable delay {delay}, transition {transition} at point {i} {j}")
        tables[f"cell_{fields[3]}"][i][j] = delay * 1e9
        tables[f"{fields[3]}_transition"][i][j] = transition * 1e9
    for name, rows in tables.items():
        if any(value is None for row in rows for value in row):
            raise CharError(f"{where}: {name} table incomplete")
    return tables
