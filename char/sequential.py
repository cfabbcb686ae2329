# ----------------------------------------------------------------------------
# sequential.py  latch arcs, setup, hold and pulse width
# ----------------------------------------------------------------------------

import math

from char.decks import (SLEW_HIGH, SLEW_LOW, CharError, arc_window, edge_measures, grid, header, hold_inputs,
                        instance, number, pair_edges, parse_points, run_deck, subckt_ports)

FAST_NS = 0.02          # edges that set a state up, not the one measured
SET_UP_NS = 0.3         # time for a stored value to settle before the next event
BISECTION_STEPS = 8     # first point of a constraint table, 4 ps apart at the end
SEEDED_STEPS = 5        # later points, searched around their neighbour's result, 5 ps apart
SEARCH_NS = (-0.3, 0.7)
SEED_SPAN_NS = 0.08
STEPS_PER_RAMP = 5       # largest time step of a trial, a fraction of its faster ramp
MIN_STEP_NS = 0.002


def pwl(points):
    return " ".join(f"{time * 1e-9:.6g} {level:g}" for time, level in points)


# --- opening edge -----------------------------------------------------------------

def edge_deck(cell, netlist, corner, arc, latch, side, ports, index, points=None):
    """Two transients a table point: the enable opens on new data, rising then falling.

    The opposite value is written first and the enable closed, so the output
    moves at the measured enable edge alone.
    """
    vdd = corner["vdd"]
    enable, data, output = latch["enable"], latch["data"], arc["output"]
    inverted = arc.get("inverted", False)
    lines = header(f"{cell} {enable} opening {output} at {corner['name']}", cell, netlist, corner)
    lines += [f"V{enable} enable 0 PWL(0 0 1 0)", f"V{data} data 0 PWL(0 0 1 0)"]
    nodes = {enable: "enable", data: "data", output: "out", "VDD": "vdd", "VSS": "vss"}
    hold_inputs(lines, nodes, side, vdd)
    lines += [instance(cell, ports, nodes), "CL out 0 1f", ".control", "set num_threads=1"]

    closed = SET_UP_NS
    changed = closed + SET_UP_NS
    opened = changed + SET_UP_NS
    for i, j, slew, load in points or grid(index):
        ramp, settle = arc_window(arc, slew, load)
        stop = opened + ramp + settle
        step = max(ramp / 20, 0.0005)
        enable_wave = pwl([(0, vdd), (closed, vdd), (closed + FAST_NS, 0), (opened, 0),
                           (opened + ramp, vdd), (stop + 1, vdd)])
        for edge_name in ("rise", "fall"):
            new = vdd if (edge_name == "rise") != inverted else 0
            old = vdd - new
            data_wave = pwl([(0, old), (changed, old), (changed + FAST_NS, new), (stop + 1, new)])
            lines += [
                f"alter @V{enable}[pwl] = [ {enable_wave} ]",
                f"alter @V{data}[pwl] = [ {data_wave} ]",
                f"alter CL = {load:.6g}p",
                f"tran {step / 10:.4g}n {stop + 0.01:.6g}n 0 {step:.4g}n",
            ] + edge_measures("enable", edge_name, opened, stop, vdd, i, j)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def job_edge(arguments):
    cell, entry, corner, arc, netlist, folder, index = arguments
    ports = subckt_ports(netlist, cell)
    latch = entry.get("latch")
    if not latch:
        raise CharError(f"{cell}: a rising_edge arc needs a latch entry")
    # the opening edge moves the output the way the data went, so it is judged as positive
    judged = dict(arc, sense="positive_unate")
    deck = edge_deck(cell, netlist, corner, arc, latch, arc.get("side", {}), ports, index)
    lines = pair_edges(run_deck(folder, deck), folder)
    return ("arc", cell, corner["name"], arc, parse_points(lines, corner, judged, index, folder))


# --- constraint tables -------------------------------------------------------------
# Each table is searched inside one ngspice process. Python writes the trial as
# control-language text once for every place the search runs it, and ngspice
# bisects on the offset vector, so the models are loaded once per table.

NO_PASS = 1e9            # written where no offset in the window passes, and its negative
                         # where every offset does


def trial_lines(kind, value, data_slew, enable_slew, vdd, step_ns):
    """Control lines of one capture trial at the offset vector (ns); sets passed.

    kind is setup (data change before the closing 50 %), hold (after it) or
    pulse (enable width at 50 %). The enable starts high, so the operating point
    stores the old value with no settling window of its own.
    """
    data_ramp = data_slew / (SLEW_HIGH - SLEW_LOW)
    enable_ramp = enable_slew / (SLEW_HIGH - SLEW_LOW)
    level = vdd if value else 0
    other = vdd - level
    base = SET_UP_NS + max(data_ramp, enable_ramp)
    if kind == "pulse":
        # the new data has settled for SET_UP_NS before the pulse opens
        base = 2 * SET_UP_NS + 3 * FAST_NS + enable_ramp
    lines = [f"let start = {base:.6g} + abs(offset)"]
    if kind == "pulse":
        # old value stored, data at the new one, one enable pulse of the trial width
        lines += ["let close = start + offset"]
        enable = [("0", vdd), (f"{SET_UP_NS:.6g}", vdd), (f"{SET_UP_NS + FAST_NS:.6g}", 0),
                  (f"start - {enable_ramp / 2:.6g}", 0), (f"start + {enable_ramp / 2:.6g}", vdd),
                  (f"close - {enable_ramp / 2:.6g}", vdd), (f"close + {enable_ramp / 2:.6g}", 0)]
        data = [("0", other), (f"{SET_UP_NS + 2 * FAST_NS:.6g}", other),
                (f"{SET_UP_NS + 3 * FAST_NS:.6g}", level)]
    elif kind in ("setup", "hold"):
        lines += ["let close = start"]
        enable = [("0", vdd), (f"close - {enable_ramp / 2:.6g}", vdd), (f"close + {enable_ramp / 2:.6g}", 0)]
        if kind == "setup":
            # old value held, the data moves to the new one offset before the closing edge
            lines += ["let change = close - offset"]
            first, second = other, level
        else:
            # value held, the data leaves it offset after the closing edge
            lines += ["let change = close + offset"]
            first, second = level, other
        data = [("0", first), (f"change - {data_ramp / 2:.6g}", first),
                (f"change + {data_ramp / 2:.6g}", second)]
    else:
        raise CharError(f"unknown trial {kind}")
    lines += [f"let stop = close + abs(offset) + {enable_ramp + data_ramp + 2 * SET_UP_NS:.6g}",
              "let end = stop + 1"]
    enable.append(("end", enable[-1][1]))
    data.append(("end", data[-1][1]))

    def wave(points):
        for index, (time, _) in enumerate(points):
            lines.append(f"let t{index}_s = ({time}) * 1e-9")
        return " ".join(f"$&t{index}_s {level:g}" for index, (_, level) in enumerate(points))

    enable_wave = wave(enable)
    lines.append(f"alter @Venable[pwl] = [ {enable_wave} ]")
    data_wave = wave(data)
    lines += [f"alter @Vdata[pwl] = [ {data_wave} ]",
              "let stop_s = stop * 1e-9",
              "let at_s = (stop - 0.001) * 1e-9",
              f"tran {step_ns / 10:.4g}n $&stop_s 0 {step_ns:.4g}n",
              "meas tran v_end find v(out) at=$&at_s",
              'set final = "$&v_end"',
              "destroy all",
              f"let passed = abs($final - {level:g}) lt {vdd / 2:g}",
              "let trials = trials + 1"]
    return lines


def search_window(kind, enable_slew):
    """(floor, ceiling) of the full search in ns; a pulse is never narrower
    than its own two edges."""
    floor = 1.01 * enable_slew / (SLEW_HIGH - SLEW_LOW) if kind == "pulse" else SEARCH_NS[0]
    return floor, max(SEARCH_NS[1], floor + SEARCH_NS[1] - SEARCH_NS[0])


def search_limits(kind, window, data_slew, enable_slew):
    """How far a search may move past its window: (lowest, highest) offset in ns.

    A setup or hold need lies within the two ramps of the window, so the search
    moves out by their sum. A pulse is never narrower than its window's floor,
    its own two edges.
    """
    ramps = (data_slew + enable_slew) / (SLEW_HIGH - SLEW_LOW)
    floor, ceiling = window
    return (floor if kind == "pulse" else floor - ramps), ceiling + ramps


def search_lines(trial, i, j, window, seed_name, limits=None, floor_passes=False, steps=BISECTION_STEPS):
    """Control lines that bisect one table point into the vector r_i_j.

    window is (floor, ceiling) of the full search. A seeded point first tries
    SEED_SPAN_NS either side of its neighbour's result, kept above the floor,
    and falls back to the full window when that holds no threshold; the first
    point searches the full window in steps halvings. Where the full window
    holds none, the search moves on by the window's width, as far as limits
    (lowest, highest) allow. A point that passes at the lowest limit is written
    as passing there if floor_passes, else as undecided; one that fails at the
    highest as no pass.
    """
    floor, ceiling = window
    lowest, highest = limits or window
    width = ceiling - floor
    at_floor = "lowest" if floor_passes else f"{-NO_PASS:g}"
    lines = [f"* point {i} {j}", f"let lowest = {lowest:.6g}", f"let highest = {highest:.6g}"]
    if seed_name:
        lines += [f"let low = {seed_name} - {SEED_SPAN_NS:g}",
                  f"if low lt {floor:.6g}", f"  let low = {floor:.6g}", "end",
                  f"let high = {seed_name} + {SEED_SPAN_NS:g}",
                  f"if high lt {floor:.6g}", f"  let high = {floor:.6g}", "end",
                  f"let steps = {SEEDED_STEPS}", "let searched = 0"]
    else:
        lines += [f"let low = {floor:.6g}", f"let high = {ceiling:.6g}",
                  f"let steps = {steps}", "let searched = 1"]
    whole = [f"let low = {floor:.6g}", f"let high = {ceiling:.6g}", f"let steps = {steps}", "let searched = 1"]
    lines += ["let done = 0", "while done eq 0",
              "  let offset = high", *("  " + line for line in trial), "  let high_passed = passed",
              "  let offset = low", *("  " + line for line in trial), "  let low_passed = passed",
              "  if high_passed",
              "    if low_passed",
              "      if searched",
              "        if low gt lowest + 1e-9",
              "          let high = low",
              f"          let low = low - {width:.6g}",
              "          if low lt lowest",
              "            let low = lowest",
              "          end",
              "        else",
              f"          let result = {at_floor}",
              "          let done = 1",
              "        end",
              "      else",
              *("        " + line for line in whole),
              "      end",
              "    else",
              "      let count = 0",
              "      while count lt steps",
              "        let offset = (low + high) / 2",
              *("        " + line for line in trial),
              "        if passed",
              "          let high = offset",
              "        else",
              "          let low = offset",
              "        end",
              "        let count = count + 1",
              "      end",
              "      let result = high",
              "      let done = 1",
              "    end",
              "  else",
              "    if searched",
              "      if high lt highest - 1e-9",
              "        let low = high",
              f"        let high = high + {width:.6g}",
              "        if high gt highest",
              "          let high = highest",
              "        end",
              "      else",
              f"        let result = {NO_PASS:g}",
              "        let done = 1",
              "      end",
              "    else",
              *("      " + line for line in whole),
              "    end",
              "  end",
              "end",
              f"let r_{i}_{j} = result",
              f'echo "RESULT {i} {j} $&result $&trials" >> points.txt']
    return lines


def constraint_deck(cell, netlist, corner, latch, side, ports, kind, value, index):
    """One deck that searches a whole constraint table, point by point."""
    vdd = corner["vdd"]
    enable, data = latch["enable"], latch["data"]
    lines = header(f"{cell} {kind} table for {value} at {corner['name']}", cell, netlist, corner)
    nodes = {enable: "enable", data: "data", latch["output"]: "out", "VDD": "vdd", "VSS": "vss"}
    lines += ["Venable enable 0 PWL(0 0 1 0)", "Vdata data 0 PWL(0 0 1 0)"]
    hold_inputs(lines, nodes, side, vdd)
    load_pf = latch.get("load_pf", 0.005)
    lines += [instance(cell, ports, nodes), f"CL out 0 {load_pf}p"]
    # a load on the storage loop slows the write: the worse for setup and pulse width, the better for hold
    if kind != "hold":
        lines += [f"CL_{name} {name.lower()} 0 {load_pf}p" for name in latch.get("loop_outputs", [])]
    lines += [".control", "set num_threads=1", "let trials = 0"]

    data_slews, enable_slews = index["data_ns"], index["enable_ns"]
    for i, data_slew in enumerate(data_slews):
        for j, enable_slew in enumerate(enable_slews):
            seed = f"r_{i}_{j - 1}" if j else (f"r_{i - 1}_{j}" if i else None)
            floor, ceiling = search_window(kind, enable_slew)
            ramp = min(data_slew, enable_slew) / (SLEW_HIGH - SLEW_LOW)
            step = max(ramp / STEPS_PER_RAMP, MIN_STEP_NS)
            trial = trial_lines(kind, value, data_slew, enable_slew, vdd, step)
            limits = search_limits(kind, (floor, ceiling), data_slew, enable_slew)
            lines += search_lines(trial, i, j, (floor, ceiling), seed, limits, floor_passes=kind == "pulse")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_constraints(lines, size, where):
    """Table of least passing offsets in ns from the RESULT lines, and the trial count."""
    table = [[None] * size[1] for _ in range(size[0])]
    trials = 0
    for line in lines:
        fields = line.split()
        if len(fields) != 5 or fields[0] != "RESULT" or not (fields[1].isdigit() and fields[2].isdigit()):
            raise CharError(f"{where}: unparsed line {line!r}")
        i, j = int(fields[1]), int(fields[2])
        if i >= size[0] or j >= size[1] or table[i][j] is not None:
            raise CharError(f"{where}: point {i} {j} is off the table or repeated")
        value = number(fields[3], where)
        if not math.isfinite(value) or value >= NO_PASS / 2:
            raise CharError(f"{where}: no pass at point {i} {j}, even across the whole window")
        if value <= -NO_PASS / 2:
            raise CharError(f"{where}: point {i} {j} passes across the whole window, so its need is undecided")
        table[i][j] = value
        trials = max(trials, int(number(fields[4], where)))
    if any(value is None for row in table for value in row):
        raise CharError(f"{where}: constraint table incomplete")
    return table, trials


def job_constraint(arguments):
    cell, entry, corner, kind, value, netlist, folder = arguments
    ports = subckt_ports(netlist, cell)
    latch = entry["latch"]
    index = entry["constraint_index"]
    if kind == "pulse":
        # pulse width depends on the enable edge alone
        index = {"data_ns": [FAST_NS], "enable_ns": index["enable_ns"]}
    deck = constraint_deck(cell, netlist, corner, latch, latch.get("side", {}), ports, kind, value, index)
    size = (len(index["data_ns"]), len(index["enable_ns"]))
    table, _ = parse_constraints(run_deck(folder, deck), size, folder)
    return ("constraint", cell, corner["name"], (kind, value), table)
