# ----------------------------------------------------------------------------
# run.py  input pin capacitance by three methods
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char.decks import (CharError, capacitance_deck, capacitance_side, header, hold_inputs,  # noqa: E402
                        instance, load_corners, load_table, number, run_deck, subckt_ports, window)
from char import calibration, paths, ring  # noqa: E402
from char.liberty import library_name  # noqa: E402

METHODS = ("swing", "half", "matched", "bounded")
SIGNOFF_FACTOR = 1.35                   # pin capacitance against charge over swing, in sign-off's arcs check
DRIVER = "bf_inv_1"
SLEW_NS = 0.05                          # input slew of every run, a ring stage's
LOAD_PF = 0.006                         # on each output of the measured cell
SWEEP_PF = [0.0005 * step for step in range(1, 33)]


# --- charge over swing and to the 50 % point ----------------------------------------

def charge_deck(cell, netlist, corner, pin, side, outputs, ports):
    """The characteriser's capacitance deck, which also integrates each edge up to the input's 50 % point."""
    deck = capacitance_deck(cell, netlist, corner, pin, side, outputs, ports,
                            {"slew_ns": SLEW_NS, "load_pf": LOAD_PF})
    ramp, settle = window(SLEW_NS, LOAD_PF)
    t1 = 0.02 + ramp + settle
    half = corner["vdd"] / 2
    measures = [f"meas tran t_up when v(in)={half:.6g} rise=1",
                f"meas tran t_down when v(in)={half:.6g} fall=1",
                f"meas tran h_rise integ i(V{pin}) from=0 to=$&t_up",
                f"meas tran h_fall integ i(V{pin}) from={t1:.6g}n to=$&t_down",
                'echo "CHARGE $&q_rise $&q_fall $&h_rise $&h_fall" >> points.txt']
    echo = 'echo "CAP $&q_rise $&q_fall" >> points.txt'
    if deck.count(echo) != 1:
        raise CharError(f"{cell} {pin}: the capacitance deck has no single CAP line to extend")
    return deck.replace(echo, "\n".join(measures))


def parse_charge(lines, vdd, where):
    if len(lines) != 1 or len(lines[0].split()) != 5 or lines[0].split()[0] != "CHARGE":
        raise CharError(f"{where}: unparsed charge output {lines!r}")
    q_rise, q_fall, h_rise, h_fall = (abs(number(field, where)) * 1e12 for field in lines[0].split()[1:])
    return {"swing": {"rise": q_rise / vdd, "fall": q_fall / vdd},
            "half": {"rise": h_rise / (vdd / 2), "fall": h_fall / (vdd / 2)}}


# --- delay-matched ---------------------------------------------------------------
# One bf_inv_1 drives the pin and a twin drives a capacitor that steps through
# SWEEP_PF; the pin's capacitance for an edge is the capacitor that the twin
# drives in the same time, interpolated between steps.

def matched_deck(cell, netlist, driver_netlist, corner, pin, side, outputs, ports, driver_ports):
    vdd = corner["vdd"]
    ramp, settle = window(SLEW_NS, 0.012)
    t1 = 0.02 + ramp + settle
    stop = t1 + ramp + settle
    lines = header(f"{cell} {pin} delay-matched capacitance at {corner['name']}", cell, netlist, corner)
    if driver_netlist != netlist:
        lines.insert(2, f".include {driver_netlist}")
    lines.append(f"Vdrive drive 0 PWL(0 0 20p 0 {0.02 + ramp:.6g}n {vdd} {t1:.6g}n {vdd} {t1 + ramp:.6g}n 0)")
    nodes = {pin: "in", "VDD": "vdd", "VSS": "vss"}
    hold_inputs(lines, nodes, side, vdd)
    for position, name in enumerate(outputs):
        nodes[name] = f"out{position}"
        lines.append(f"CL{position} out{position} 0 {LOAD_PF}p")
    lines.append(instance(cell, ports, nodes))
    for name, node in (("Xpin", "in"), ("Xcap", "cap")):
        wiring = {"A": "drive", "Y": node, "VDD": "vdd", "VSS": "vss"}
        lines.append(f"{name} {' '.join(wiring[port] for port in driver_ports)} {DRIVER}")
    lines += ["Ccap cap 0 1f", ".control", "set num_threads=1"]
    half = vdd / 2
    for step, load in enumerate(SWEEP_PF):
        lines += [f"alter Ccap = {load:.6g}p",
                  f"tran {ramp / 200:.4g}n {stop:.6g}n 0 {ramp / 20:.4g}n"]
        for edge, cause in (("fall", "rise"), ("rise", "fall")):
            for name, node in (("pin", "in"), ("cap", "cap")):
                lines.append(f"meas tran d_{name}_{edge} trig v(drive) val={half:.6g} {cause}=1 "
                             f"targ v({node}) val={half:.6g} {edge}=1")
        lines += [f'echo "SWEEP {step} $&d_pin_rise $&d_pin_fall $&d_cap_rise $&d_cap_fall" >> points.txt',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def interpolate(loads, delays, target, where):
    """The load whose delay is target, between the two sweep steps around it."""
    for (low_load, low), (high_load, high) in zip(zip(loads, delays), zip(loads[1:], delays[1:])):
        if low <= target <= high and high > low:
            return low_load + (target - low) / (high - low) * (high_load - low_load)
    raise CharError(f"{where}: delay {target * 1e12:.2f} ps is outside the sweep "
                    f"({delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps)")


def parse_matched(lines, where):
    if len(lines) != len(SWEEP_PF):
        raise CharError(f"{where}: {len(lines)} sweep lines for {len(SWEEP_PF)} steps")
    pin = {"rise": [], "fall": []}
    cap = {"rise": [], "fall": []}
    for step, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 6 or fields[0] != "SWEEP" or fields[1] != str(step):
            raise CharError(f"{where}: unparsed line {line!r}")
        values = [number(field, where) for field in fields[2:]]
        pin["rise"].append(values[0])
        pin["fall"].append(values[1])
        cap["rise"].append(values[2])
        cap["fall"].append(values[3])
    found = {}
    for edge in ("rise", "fall"):
        target = sum(pin[edge]) / len(pin[edge])
        found[edge] = interpolate(SWEEP_PF, cap[edge], target, where)
    return found


def bounded(matched, swing):
    """The delay-matched value of each edge, no lower than charge over swing over sign-off's factor."""
    return {edge: max(matched[edge], swing[edge] / SIGNOFF_FACTOR) for edge in ("rise", "fall")}


# --- jobs ------------------------------------------------------------------------

def measure(arguments):
    cell, entry, corner, pin, extracted, work = arguments
    netlist = (Path(extracted) / f"{cell}.spice").resolve()
    driver_netlist = (Path(extracted) / f"{DRIVER}.spice").resolve()
    ports = subckt_ports(netlist, cell)
    driver_ports = subckt_ports(driver_netlist, DRIVER)
    side = capacitance_side(entry, pin)
    outputs = list(entry["function"])
    folder = Path(work) / corner["name"] / cell / pin
    found = parse_charge(run_deck(folder / "charge", charge_deck(cell, netlist, corner, pin, side, outputs,
                                                                 ports)), corner["vdd"], folder)
    found["matched"] = parse_matched(run_deck(folder / "matched", matched_deck(
        cell, netlist, driver_netlist, corner, pin, side, outputs, ports, driver_ports)), folder)
    found["bounded"] = bounded(found["matched"], found["swing"])
    return corner["name"], cell, pin, found


# --- Liberty with each method's capacitance -----------------------------------------

CELL_LINE = re.compile(r"^\s*cell\s*\(\s*(\w+)\s*\)\s*\{")
PIN_LINE = re.compile(r"^\s*pin\s*\(\s*(\w+)\s*\)\s*\{")
CAP_LINE = re.compile(r"^(\s*)(rise_capacitance|fall_capacitance|capacitance)\s*:\s*[^;]+;")


def replaced_capacitance(text, values):
    """Liberty text with the input pin capacitances of values[cell][pin][edge] in pF."""
    cell = pin = None
    written = set()
    lines = []
    for line in text.split("\n"):
        if CELL_LINE.match(line):
            cell, pin = CELL_LINE.match(line)[1], None
        elif PIN_LINE.match(line):
            pin = PIN_LINE.match(line)[1]
        match = CAP_LINE.match(line)
        edges = values.get(cell, {}).get(pin)
        if match and edges:
            kind = match[2]
            value = (edges["rise"] + edges["fall"]) / 2 if kind == "capacitance" else edges[kind.split("_")[0]]
            line = f"{match[1]}{kind} : {value:.6g};"
            written.add((cell, pin, kind))
        lines.append(line)
    wanted = {(cell, pin, kind) for cell, pins in values.items() for pin in pins
              for kind in ("capacitance", "rise_capacitance", "fall_capacitance")}
    if written != wanted:
        raise CharError(f"capacitance lines not found for {sorted(wanted - written)}")
    return "\n".join(lines)


# --- command line ----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="input pin capacitance by three methods")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "pincap"))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "pincap" / "figures.json"))
    parser.add_argument("--summary", default=str(Path(__file__).with_name("results.json")))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    table = load_table()
    corners = load_corners()
    jobs = [(cell, entry, corner, pin, args.extracted, args.work)
            for corner in corners.values()
            for cell, entry in table.items()
            if isinstance(entry, dict) and entry.get("arcs")
            for pin in entry["inputs"]]
    figures = {name: {} for name in corners}
    try:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            for corner, cell, pin, found in pool.map(measure, jobs):
                figures[corner].setdefault(cell, {})[pin] = found
    except CharError as error:
        sys.exit(f"pin capacitance study failed: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(figures, indent=1))

    # one Liberty pair for each method, beside the figures
    for method in METHODS:
        folder = Path(args.out).parent / method
        folder.mkdir(parents=True, exist_ok=True)
        for name, corner in corners.items():
            values = {cell: {pin: found[method] for pin, found in pins.items()}
                      for cell, pins in figures[name].items()}
            source = Path(args.lib) / f"{library_name(corner)}.lib"
            (folder / source.name).write_text(replaced_capacitance(source.read_text(), values))

    # the project's paths, timed with each method's Liberty
    limit_pct, timed = paths.load_paths(paths.PATHS, table)
    work = [(item, table, corner, Path(args.out).parent / method / f"{library_name(corner)}.lib",
             args.extracted, Path(args.work) / f"paths_{method}" / corner["name"] / item.name, limit_pct)
            for method in METHODS for corner in corners.values() for item in timed]
    errors = {method: {} for method in METHODS}
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for (item, _, corner, library, *_), (found, _) in zip(work, pool.map(paths.time_path, work)):
            method = library.parent.name
            for result in found:
                errors[method][result.key] = round(result.error_pct, 2)

    # the five-stage bf_inv_1 ring of the calibration, predicted from each method's Liberty
    rings = {}
    for name, corner in corners.items():
        netlist = (Path(args.extracted) / f"{DRIVER}.spice").resolve()
        predicted = {method: ring.predict(ring.read(Path(args.out).parent / method /
                                                    f"{library_name(corner)}.lib"),
                                          ring.inverter_ring(calibration.STAGES)).period
                     for method in METHODS}
        simulated = calibration.simulate(netlist, corner, calibration.STAGES,
                                         calibration.WINDOW * predicted["swing"], Path(args.work) / "ring" / name)
        rings[name] = {"ngspice_ns": simulated, "liberty_ns": predicted}
    Path(args.out).with_name("rings.json").write_text(json.dumps(rings, indent=1))

    # ratios to charge over swing of the pins whose gates switch a stage behind them
    ratios = {method: [found[method][edge] / found["swing"][edge]
                       for cells in figures.values() for pins in cells.values() for found in pins.values()
                       for edge in ("rise", "fall")]
              for method in METHODS}
    summary = {"generator": "study/pincap/run.py", "slew_ns": SLEW_NS, "load_pf": LOAD_PF, "driver": DRIVER,
               "methods": {method: {
                   "ratio_to_swing": [round(min(ratios[method]), 3), round(max(ratios[method]), 3)],
                   "ring_error_pct": {name: round((found["liberty_ns"][method] - found["ngspice_ns"])
                                                  / found["ngspice_ns"] * 100, 2)
                                      for name, found in rings.items()},
                   "path_error_pct": errors[method]} for method in METHODS}}
    Path(args.summary).write_text(json.dumps(summary, indent=1) + "\n")
    for method in METHODS:
        worst = max(errors[method].items(), key=lambda item: abs(item[1]))
        print(f"{method:8} paths: worst {worst[0]} {worst[1]:+.2f} %")
    for name, found in rings.items():
        print(f"{name} ring {found['ngspice_ns']:.5f} ns in ngspice; " + ", ".join(
            f"{method} {(value - found['ngspice_ns']) / found['ngspice_ns'] * 100:+.2f} %"
            for method, value in found["liberty_ns"].items()))

    print(f"{'corner':6} {'cell':12} {'pin':5} {'edge':5} {'swing_fF':>9} {'half_fF':>9} {'matched_fF':>10} "
          f"{'bounded_fF':>10} {'half/swing':>10} {'matched/swing':>13}")
    for name, cells in figures.items():
        for cell, pins in cells.items():
            for pin, found in pins.items():
                for edge in ("rise", "fall"):
                    swing, half, matched, bounded = (found[method][edge] * 1e3 for method in METHODS)
                    print(f"{name:6} {cell:12} {pin:5} {edge:5} {swing:9.3f} {half:9.3f} {matched:10.3f} "
                          f"{bounded:10.3f} {half / swing:10.3f} {matched / swing:13.3f}")


if __name__ == "__main__":
    main()
