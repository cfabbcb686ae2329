# ----------------------------------------------------------------------------
# sequential.py  latch arcs, setup, hold and pulse width
# ----------------------------------------------------------------------------

from char.characterise import (SLEW_HIGH, SLEW_LOW, CharError, arc_window, edge_measures, grid,
                               header, hold_inputs, instance, number, pair_edges, parse_points,
                               run_deck, subckt_ports)

FAST_NS = 0.02          # edges that set a state up, not the one measured
SET_UP_NS = 0.3         # time for a stored value to settle before the next event
BISECTION_STEPS = 8     # first point of a constraint table, 4 ps apart at the end
SEEDED_STEPS = 5        # later points, searched around their neighbour's result, 5 ps apart
SEARCH_NS = (-0.3, 0.7)
SEED_SPAN_NS = 0.08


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


# --- capture trials --------------------------------------------------------------

def capture_deck(cell, netlist, corner, latch, side, ports, trial):
    """One transient: does the latch hold the wanted value after the closing edge?

    trial: kind (setup, hold or pulse), value the data carries into the check,
    data slew, enable slew and the offset in ns (data change before the closing
    50 % for setup, after it for hold, enable width at 50 % for pulse).
    """
    vdd = corner["vdd"]
    kind, value, data_slew, enable_slew, offset = trial
    enable, data, output = latch["enable"], latch["data"], latch["output"]
    data_ramp = data_slew / (SLEW_HIGH - SLEW_LOW)
    enable_ramp = enable_slew / (SLEW_HIGH - SLEW_LOW)
    level = vdd if value else 0
    other = vdd - level

    lines = header(f"{cell} {kind} trial at {corner['name']}", cell, netlist, corner)
    start = SET_UP_NS + max(data_ramp, enable_ramp) + abs(offset) + SEARCH_NS[1] - SEARCH_NS[0]
    if kind == "pulse":
        # old value stored, data at the new one, one enable pulse of the trial width
        rise_mid = start
        fall_mid = start + offset
        enable_wave = [(0, vdd), (SET_UP_NS, vdd), (SET_UP_NS + FAST_NS, 0),
                       (rise_mid - enable_ramp / 2, 0), (rise_mid + enable_ramp / 2, vdd),
                       (fall_mid - enable_ramp / 2, vdd), (fall_mid + enable_ramp / 2, 0)]
        data_wave = [(0, other), (SET_UP_NS + 2 * FAST_NS, other), (SET_UP_NS + 3 * FAST_NS, level)]
        close_mid = fall_mid
        wanted = level
    else:
        close_mid = start
        enable_wave = [(0, vdd), (close_mid - enable_ramp / 2, vdd), (close_mid + enable_ramp / 2, 0)]
        if kind == "setup":
            # old value held, the data moves to the new one offset before the closing edge
            change = close_mid - offset
            data_wave = [(0, other), (change - data_ramp / 2, other), (change + data_ramp / 2, level)]
            wanted = level
        elif kind == "hold":
            # value held, the data leaves it offset after the closing edge
            change = close_mid + offset
            data_wave = [(0, level), (change - data_ramp / 2, level), (change + data_ramp / 2, other)]
            wanted = level
        else:
            raise CharError(f"unknown trial {kind}")
    stop = close_mid + abs(offset) + enable_ramp + data_ramp + 2 * SET_UP_NS
    enable_wave.append((stop + 1, enable_wave[-1][1]))
    data_wave.append((stop + 1, data_wave[-1][1]))
    for waveform in (enable_wave, data_wave):
        for (first, _), (second, _) in zip(waveform, waveform[1:]):
            if second <= first:
                raise CharError(f"{cell} {kind} trial at offset {offset} ns has overlapping edges")

    nodes = {enable: "enable", data: "data", output: "out", "VDD": "vdd", "VSS": "vss"}
    lines += [f"V{enable} enable 0 PWL({pwl(enable_wave)})", f"V{data} data 0 PWL({pwl(data_wave)})"]
    hold_inputs(lines, nodes, side, vdd)
    lines += [instance(cell, ports, nodes), f"CL out 0 {latch.get('load_pf', 0.005)}p",
              ".control", "set num_threads=1",
              f"tran {min(data_ramp, enable_ramp) / 100:.4g}n {stop:.6g}n 0 "
              f"{max(min(data_ramp, enable_ramp) / 10, 0.001):.4g}n",
              f"meas tran v_end find v(out) at={stop - 0.001:.6g}n",
              f'echo "END $&v_end {wanted:g}" >> points.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def captured(lines, vdd, where):
    if len(lines) != 1:
        raise CharError(f"{where}: {len(lines)} result lines, not one")
    fields = lines[0].split()
    if len(fields) != 3 or fields[0] != "END":
        raise CharError(f"{where}: unparsed line {lines[0]!r}")
    final, wanted = number(fields[1], where), number(fields[2], where)
    return abs(final - wanted) < vdd / 2


def bisect(trial_passes, low, high, steps):
    """Least offset that passes, with the pass known at high and the failure at low."""
    if not trial_passes(high):
        raise CharError(f"no pass even at {high:.4g} ns")
    if trial_passes(low):
        return low
    for _ in range(steps):
        middle = (low + high) / 2
        if trial_passes(middle):
            high = middle
        else:
            low = middle
    return high


def constraint_table(cell, netlist, corner, latch, side, ports, kind, value, index, folder):
    """A 3 by 3 table of the least passing offset in ns, seeded point to point."""
    vdd = corner["vdd"]
    data_slews, enable_slews = index["data_ns"], index["enable_ns"]
    table = [[None] * len(enable_slews) for _ in data_slews]
    runs = 0
    for i, data_slew in enumerate(data_slews):
        for j, enable_slew in enumerate(enable_slews):
            seed = table[i][j - 1] if j else (table[i - 1][j] if i else None)
            # a pulse is never narrower than its own two edges
            floor = 1.01 * enable_slew / (SLEW_HIGH - SLEW_LOW) if kind == "pulse" else SEARCH_NS[0]
            ceiling = max(SEARCH_NS[1], floor + SEARCH_NS[1] - SEARCH_NS[0])
            if seed is None:
                low, high, steps = floor, ceiling, BISECTION_STEPS
            else:
                low, high, steps = max(seed - SEED_SPAN_NS, floor), seed + SEED_SPAN_NS, SEEDED_STEPS

            def trial_passes(offset):
                nonlocal runs
                runs += 1
                deck = capture_deck(cell, netlist, corner, latch, side, ports,
                                    (kind, value, data_slew, enable_slew, offset))
                return captured(run_deck(folder / f"run{runs}", deck), vdd, folder)

            try:
                table[i][j] = bisect(trial_passes, low, high, steps)
            except CharError:
                if seed is None:
                    raise
                # the seeded window missed, so the point is searched in full
                table[i][j] = bisect(trial_passes, floor, ceiling, BISECTION_STEPS)
    return table


def job_constraint(arguments):
    cell, entry, corner, kind, value, netlist, folder = arguments
    ports = subckt_ports(netlist, cell)
    latch = entry["latch"]
    index = entry["constraint_index"]
    if kind == "pulse":
        # pulse width depends on the enable edge alone
        index = {"data_ns": [FAST_NS], "enable_ns": index["enable_ns"]}
    table = constraint_table(cell, netlist, corner, latch, latch.get("side", {}), ports, kind, value,
                             index, folder)
    return ("constraint", cell, corner["name"], (kind, value), table)
