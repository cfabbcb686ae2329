# ----------------------------------------------------------------------------
# datasheet.py  pin states and characterisation cost tables
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char.decks import capacitance_side, load_table, pairs  # noqa: E402
from char.liberty import MAX_TRANSITION_NS  # noqa: E402
from char.rst import heading, list_table, wrap  # noqa: E402
from char.sequential import SEARCH_NS  # noqa: E402

BUDGET_CORE_MINUTES = 30      # characterisation at two corners, architecture section 14
CORNERS = 2
TABLES_PER_LATCH = 6          # setup, hold and pulse width, each for both values
DEVICE = re.compile(r"^\s*X\S*\s.*\bsg13_lv_[np]mos\b", re.I)

# Cells still to come, with the transistors, arcs and constraint tables that
# the plan gives them. These are estimates until each cell is drawn.
PLANNED = {
    "bf_cfgff":           {"transistors": 30, "combinational": 0, "two_edge": 1, "tables": 12},
    "bf_swpass":          {"transistors": 4,  "combinational": 2, "two_edge": 4, "tables": 0},
    "bf_latpp":           {"transistors": 14, "combinational": 1, "two_edge": 2, "tables": 12},
    "bf_latnn":           {"transistors": 14, "combinational": 1, "two_edge": 2, "tables": 12},
    "bf_dlysym":          {"transistors": 8,  "combinational": 1, "two_edge": 0, "tables": 0},
    "drives _2 and _4":   {"transistors": 60, "combinational": 8, "two_edge": 4, "tables": 0},
}


class DatasheetError(Exception):
    pass


def slew_text(slew_ns):
    """A slew in ps below a nanosecond, else in ns."""
    return f"{slew_ns * 1000:g} ps" if slew_ns < 1 else f"{slew_ns:g} ns"


# --- inputs ------------------------------------------------------------------

def transistors(schematic):
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise DatasheetError(f"schematic {schematic} not readable: {error}") from None
    if not re.search(r"^\s*\.ends\b", text, re.M | re.I):
        raise DatasheetError(f"{schematic} has no .ends")
    count = sum(1 for line in text.splitlines() if DEVICE.match(line))
    return count


def read_cost(path):
    try:
        cost = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cost record {path} not readable: {error}") from None
    if not isinstance(cost, dict):
        raise DatasheetError(f"{path} holds no cells")
    for cell, corners in cost.items():
        if not isinstance(corners, dict) or len(corners) != CORNERS:
            raise DatasheetError(f"{path}: {cell} has {corners!r}, not one record a corner")
        for corner, kinds in corners.items():
            if not isinstance(kinds, dict) or not all(
                    isinstance(value, (int, float)) and value >= 0 for value in kinds.values()):
                raise DatasheetError(f"{path}: {cell} at {corner} has garbled seconds {kinds!r}")
    return cost


METHOD_NAMES = {
    "swing":   "charge over the whole swing",
    "half":    "charge to the 50 % point",
    "matched": "delay-matched to a bf_inv_1 driver",
    "bounded": "delay-matched, no lower than charge over swing / 1.35",
}
CHOSEN = "swing"
BIT_LINE_PATH = "cfgbit/"


def read_study(path):
    """The pin-capacitance study's summary: every method with its ratios, ring and path errors."""
    try:
        study = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"pin capacitance study {path} not readable: {error}") from None
    methods = study.get("methods") if isinstance(study, dict) else None
    if not isinstance(methods, dict) or set(methods) != set(METHOD_NAMES):
        raise DatasheetError(f"{path} holds methods {sorted(methods) if isinstance(methods, dict) else methods!r}, "
                             f"not {sorted(METHOD_NAMES)}")
    keys = None
    for name, found in methods.items():
        try:
            low, high = found["ratio_to_swing"]
            rings = {corner: float(value) for corner, value in found["ring_error_pct"].items()}
            errors = {key: float(value) for key, value in found["path_error_pct"].items()}
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: method {name} is garbled") from None
        if not (0 < low <= high) or len(rings) != CORNERS or not errors:
            raise DatasheetError(f"{path}: method {name} has ratios {low}, {high}, {len(rings)} rings "
                                 f"and {len(errors)} paths")
        if keys is not None and set(errors) != keys:
            raise DatasheetError(f"{path}: method {name} times other paths than the rest")
        keys = set(errors)
    return study


def worst_path(errors, corner, bit_line=False):
    """The largest error at a corner, among the bit-line paths or among the others."""
    found = {key: value for key, value in errors.items()
             if key.split("/")[1] == corner and key.startswith(BIT_LINE_PATH) == bit_line}
    if not found:
        raise DatasheetError(f"no path timed at {corner}")
    key = max(sorted(found), key=lambda item: abs(found[item]))
    return key, found[key]


# --- cost model --------------------------------------------------------------

def table_points(entry, index):
    """Transients a corner spends on the cell's arcs: one a grid point for a
    combinational arc, two for an opening edge, enable or disable."""
    grid = len(index["slew_ns"]) * len(index["load_pf"])
    return sum(grid * (1 if arc.get("type", "combinational") == "combinational" else 2)
               for arc in entry.get("arcs", []))


def tables(entry):
    return TABLES_PER_LATCH if entry.get("latch") else 0


def fit(rows):
    """Seconds a transistor-point and seconds a transistor-table, through the origin."""
    point_work = sum(row["transistors"] * row["points"] for row in rows)
    table_work = sum(row["transistors"] * row["tables"] for row in rows)
    if point_work <= 0:
        raise DatasheetError("no arc work to fit the cost of a transistor-point")
    point_cost = sum(row["arc_s"] for row in rows) / point_work
    table_cost = sum(row["constraint_s"] for row in rows) / table_work if table_work else None
    return point_cost, table_cost


def model(rows, point_cost, table_cost):
    for row in rows:
        table_part = row["transistors"] * row["tables"] * (table_cost or 0)
        row["model_s"] = row["transistors"] * row["points"] * point_cost + table_part
    return rows


def built_rows(table, cost, schematics):
    rows = []
    for cell, entry in table.items():
        if not cell.startswith("bf_") or not entry.get("arcs"):
            continue
        if cell not in cost:
            raise DatasheetError(f"no cost record for {cell}")
        spent = cost[cell]
        total = sum(sum(kinds.values()) for kinds in spent.values())
        count = transistors(Path(schematics) / f"{cell}.spice")
        if not count:
            raise DatasheetError(f"the schematic of {cell} holds no transistor")
        for corner, kinds in spent.items():
            if not kinds.get("arc") or (tables(entry) and not kinds.get("constraint")):
                raise DatasheetError(f"the cost record of {cell} at {corner} lacks its arcs or constraints")
        rows.append({"cell": cell, "transistors": count,
                     "points": CORNERS * table_points(entry, table["index"]),
                     "tables": CORNERS * tables(entry),
                     "arc_s": sum(kinds["arc"] for kinds in spent.values()),
                     "constraint_s": sum(kinds.get("constraint", 0.0) for kinds in spent.values()),
                     "measured_s": total})
    if not rows:
        raise DatasheetError("no characterised cell with arcs")
    return rows


def planned_rows(index):
    grid = len(index["slew_ns"]) * len(index["load_pf"])
    return [{"cell": cell, "transistors": plan["transistors"],
             "points": CORNERS * grid * (plan["combinational"] + 2 * plan["two_edge"]),
             "tables": CORNERS * plan["tables"], "measured_s": None}
            for cell, plan in PLANNED.items()]


# --- pin states --------------------------------------------------------------

def level_text(levels, complements):
    words = []
    for name, level in levels.items():
        text = f"{name} {'high' if level else 'low'}"
        partner = next((pin for pin, true in complements.items() if true == name), None)
        if partner:
            text += f" ({partner} {'low' if level else 'high'})"
        words.append(text)
    return ", ".join(words) if words else "no other input"


def capacitance_states(table):
    """(cell, pin, state) of every pin whose capacitance the Liberty states."""
    rows = []
    for cell, entry in table.items():
        if not cell.startswith("bf_") or not entry.get("inputs"):
            continue
        complements = entry.get("complements", {})
        for pin in list(entry["inputs"]) + list(entry.get("three_state", {})):
            partner = pairs(entry).get(pin)
            state = level_text(capacitance_side(entry, pin), complements)
            if partner:
                state += f", {partner} switching as its complement"
            if pin in entry.get("three_state", {}):
                state += ", driver off"
            rows.append((cell, pin, state))
    return rows


MISMATCH_KEYS = ("generator", "netlist", "corner", "seeds", "samples", "nominal_pct", "mean", "sigma",
                 "largest", "largest_seed", "over_limit")


def read_mismatch(path):
    """The mux spread over mismatch samples, as study/mux4/mismatch.py wrote it."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"mismatch record {path} not readable: {error}") from None
    if not isinstance(record, dict) or set(record) != set(MISMATCH_KEYS):
        raise DatasheetError(f"{path} does not hold the keys {', '.join(MISMATCH_KEYS)}")
    numbers = [record[key] for key in ("nominal_pct", "mean", "sigma", "largest")]
    if not all(isinstance(value, (int, float)) and value >= 0 for value in numbers) \
            or not isinstance(record["samples"], int) or record["samples"] < 1:
        raise DatasheetError(f"{path} holds garbled figures")
    return record


def mismatch_section(lines, number, record):
    heading(lines, number, "Routing mux spread over mismatch")
    lines += wrap(f"The spread of bf_mux4 is the largest minus the smallest I to Z delay of its four "
                  f"paths over their mean, the larger of the rising and falling spreads, at 20 ps "
                  f"and 5 fF (the mux4 bench). On the {record['netlist']} netlist at {record['corner']} "
                  f"it is {record['nominal_pct']:.2f} %. Over {record['samples']} samples of the kit's "
                  f"mismatch models (mos_{record['corner']}_mismatch, seeds {record['seeds'][0]} to "
                  f"{record['seeds'][1]}) it averages {record['mean']:.2f} % with a standard deviation "
                  f"of {record['sigma']:.2f} %, and reaches {record['largest']:.2f} % at seed "
                  f"{record['largest_seed']}; {record['over_limit']} samples exceed 5 %. These figures "
                  f"are from {record['generator']} and are not a gate.")


def read_results(path):
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"characterisation results {path} not readable: {error}") from None
    if not isinstance(results, dict) or not results:
        raise DatasheetError(f"{path} holds no corners")
    return results


def off_state_rows(table, results):
    """(cell, pin, corner, selected fF, off fF) of every input whose load follows a select state."""
    rows = []
    for cell, entry in table.items():
        if not isinstance(entry, dict):
            continue
        for pin in entry.get("capacitance_off", {}):
            for corner, cells in results.items():
                found = cells.get(cell, {})
                try:
                    selected = found["capacitance"][pin]
                    off = found["capacitance_off"][pin]
                    values = [max(selected["rise"], selected["fall"]), max(off["rise"], off["fall"])]
                except (KeyError, TypeError):
                    raise DatasheetError(f"no selected and off capacitance of {cell} {pin} at {corner}") from None
                if not all(isinstance(value, (int, float)) and value > 0 for value in values):
                    raise DatasheetError(f"{cell} {pin} at {corner}: capacitances {values}")
                rows.append((cell, pin, corner, values[0] * 1e3, values[1] * 1e3))
    return rows


# --- document ----------------------------------------------------------------

def minutes(seconds):
    return "" if seconds is None else f"{seconds / 60:.1f}"


def method_section(lines, study):
    heading(lines, 2, "Pin capacitance method")
    methods = study["methods"]
    chosen = methods[CHOSEN]
    lines += wrap("Four methods of taking pin capacitance were compared by timing the project's "
                  "paths (make paths) in OpenSTA with each method's Liberty against ngspice on the "
                  "extracted cells, and by predicting the five-stage bf_inv_1 ring of the "
                  "calibration. The delay tables are the same in every case. The figures below "
                  f"are from {study['generator']} with a {study['slew_ns'] * 1e3:g} ps input slew "
                  f"and {study['load_pf'] * 1e3:g} fF on each output of the measured cell. An "
                  "error is OpenSTA or Liberty less ngspice, over ngspice.")
    lines.append("")
    rows = []
    for name, found in methods.items():
        low, high = found["ratio_to_swing"]
        corners = list(found["ring_error_pct"])
        cells = [", ".join(f"{value:+.2f} % ({key.split('/', 1)[0]})" for key, value in
                           (worst_path(found["path_error_pct"], corner, bit_line) for corner in corners))
                 for bit_line in (False, True)]
        rows.append([METHOD_NAMES[name], f"{low:.2f} to {high:.2f}",
                     ", ".join(f"{value:+.2f} %" for value in found["ring_error_pct"].values())] + cells)
    lines += list_table(["Method", "Ratio to charge over swing", "Ring error, tt and ss",
                         "Worst other path, tt and ss", "Bit-line path, tt and ss"],
                        rows, [28, 14, 16, 24, 18])
    worst = max(abs(worst_path(chosen["path_error_pct"], corner)[1]) for corner in chosen["ring_error_pct"])
    ratios = [value for name, found in methods.items() if name != CHOSEN for value in found["ratio_to_swing"]]
    lines += wrap(f"The library keeps {METHOD_NAMES[CHOSEN]}, whose paths come within {worst:.2f} % "
                  "of ngspice apart from the bit-line path and a line that also loads a bf_mux4 "
                  "input off the timed path, which OpenSTA times slow because the Liberty states "
                  "that input's capacitance with its path selected, so that a hold check on such "
                  "a line is optimistic, and whose ring is within "
                  + " and ".join(f"{abs(value):.2f} %" for value in chosen["ring_error_pct"].values())
                  + f". The other methods give {min(ratios):.2f} to {max(ratios):.2f} times its "
                  "values. The bit-line path drives BL of an open bit, which loads its driver far "
                  "more than the closed bit whose capacitance the Liberty states, so it stays on "
                  "the pending list.")


def document(table, cost, schematics, run, study, results, mismatch):
    built = built_rows(table, cost, schematics)
    point_cost, table_cost = fit(built)
    planned = planned_rows(table["index"])
    model(built + planned, point_cost, table_cost)
    measured = sum(row["measured_s"] for row in built)
    library = sum(row["model_s"] for row in built + planned)

    lines = [".. generated by char/datasheet.py from char/cells.toml, the schematics,",
             f".. {run} and the pin capacitance study; do not edit", "",
             "=================", "Characterisation", "=================", ""]
    lines += wrap("Every cell is characterised at tt and ss from the netlist that signoff "
                  "extract writes, with the kit's thresholds (delay at 50 %, slew from 20 % to "
                  "80 % of the supply) and a linear input ramp. This sheet gives the state in "
                  "which each pin capacitance is taken and the study that chose its method, the "
                  "tables of three-state outputs, the constraint search and the cost of the runs "
                  "against the characterisation budget.")

    heading(lines, 1, "Pin capacitance")
    lines += wrap("Pin capacitance is the charge drawn from the pin's source over a rising and "
                  "a falling ramp of 50 ps slew, divided by the supply. It is taken in the state "
                  "below. A three-state output is measured with its driver off. An input that "
                  "the row drives as the complement of another is switched with its partner.")
    lines.append("")
    lines += list_table(["Cell", "Pin", "Other inputs"],
                        [list(row) for row in capacitance_states(table)], [20, 10, 70])
    off_rows = off_state_rows(table, results)
    if off_rows:
        lines += wrap("An input of bf_mux4 loads its driver through the selected path, so its "
                      "capacitance is taken with that path selected, the largest of its select "
                      "states. The table below gives it beside the value with the path off, the "
                      "larger of the two edges in each case.")
        lines.append("")
        lines += list_table(["Cell", "Pin", "Corner", "Selected (fF)", "Path off (fF)"],
                            [[cell, pin, corner, f"{on:.2f}", f"{off:.2f}"]
                             for cell, pin, corner, on, off in off_rows], [20, 10, 14, 28, 28])
    method_section(lines, study)

    mismatch_section(lines, 3, mismatch)

    heading(lines, 4, "Three-state outputs")
    lines += wrap("A timer adds the capacitance of a three-state output to the net that it "
                  "drives, so every table of such an output is indexed by the total load: the "
                  "external load of the simulation plus the pin's rise capacitance for rise "
                  "tables and its fall capacitance for fall tables. A disable arc is timed on two "
                  "copies of the cell whose outputs are held 50 mV above and below the rail that "
                  "the driver holds. The difference of their currents is the driver's conductance, "
                  "from which the currents of the cell's own capacitance cancel. The delay runs "
                  "from the enable at 50 % to that conductance falling to a tenth of its held "
                  "value, and the transition is its time from 80 % to 20 %. No load takes part, "
                  "so the disable tables are flat in load.")

    heading(lines, 5, "Constraint search")
    constraint = table["constraint"]
    data_ns, enable_ns = constraint["data_ns"], constraint["enable_ns"]
    latch_pins = " and ".join(f"{entry['latch']['enable']} and {entry['latch']['data']} of {cell}"
                              for cell, entry in table.items() if isinstance(entry, dict) and entry.get("latch"))
    loops = [(name, cell, entry["latch"].get("load_pf", 0.005)) for cell, entry in table.items()
             if isinstance(entry, dict) and entry.get("latch") for name in entry["latch"].get("loop_outputs", [])]
    loop_pins = " and ".join(f"{name} of {cell}" for name, cell, _ in loops)
    loop_count = len(loops)
    loop_load_ff = loops[0][2] * 1000 if loops else 0
    if len({load for _, _, load in loops}) > 1:
        raise DatasheetError("latches with storage-loop outputs at different loads")
    data_end = min(max(data_ns), MAX_TRANSITION_NS)
    enable_end = min(max(enable_ns), MAX_TRANSITION_NS)
    lines += wrap(f"Setup and hold are {len(data_ns)} by {len(enable_ns)} tables over data and enable "
                  f"slew, from {slew_text(min(data_ns))} to {slew_text(max(data_ns))} of data slew and "
                  f"from {slew_text(min(enable_ns))} to {slew_text(max(enable_ns))} of enable slew, "
                  "found for each stored value. Minimum pulse width is a table over the enable slew "
                  "at the same points, the wider of the two values. "
                  + (f"The data and enable pins of a latch ({latch_pins}) take a max_transition of "
                     + (f"{slew_text(data_end)}, the end of the tables, so " if data_end == enable_end else
                        f"{slew_text(data_end)} and {slew_text(enable_end)}, the ends of the tables, so ")
                     + "that a timer reports a slower edge as a slew violation instead of carrying the "
                     f"tables on past their end. Every other input pin takes {slew_text(MAX_TRANSITION_NS)}. "
                     if latch_pins else "")
                  + (f"Setup and pulse width are taken with {loop_pins} at the latch's load of "
                     f"{loop_load_ff:g} fF and hold with {'it' if loop_count == 1 else 'them'} unloaded, "
                     "because a load on the storage loop slows the write. " if loop_pins else "")
                  + "One ngspice process searches a whole table. Its control script bisects the "
                  "offset of each point, 8 steps across the full window of "
                  f"{SEARCH_NS[0]:g} ns to {SEARCH_NS[1]:g} ns at the first point and 5 steps within "
                  "80 ps of the neighbouring result at the others, and searches the full window "
                  "again where the narrow one holds no threshold. Where the full window holds none "
                  "either, as behind a slow edge, the search moves on by its width, as far as the "
                  "two ramps of the trial together reach past either end. A setup or hold that "
                  "passes even there is an error, not a table entry. A trial starts with the enable "
                  "open, so that the operating point sets the value it starts from, and it is judged "
                  "by the output half a supply from the wanted level at the end of the trial.")

    heading(lines, 6, "Cost")
    lines += wrap(f"The measured cost is {point_cost * 1e3:.2f} ms a transistor-point over every arc"
                  + (f" and {table_cost:.2f} s a transistor-table over every constraint table."
                     if table_cost else ", and no cell has a constraint table.")
                  + " The model multiplies these by each cell's transistors and table points, "
                  "counted over both corners. Capacitance and leakage runs are in the measured "
                  "figure alone. Planned cells carry the transistors and arcs that the plan "
                  "gives them, which are estimates until each cell is drawn.")
    lines.append("")
    rows = [[row["cell"], row["transistors"], row["points"], row["tables"],
             minutes(row["measured_s"]), minutes(row["model_s"])] for row in built]
    rows += [[f"{row['cell']} (planned)", row["transistors"], row["points"], row["tables"], "",
              minutes(row["model_s"])] for row in planned]
    rows.append(["Library", "", "", "", minutes(measured), minutes(library)])
    lines += list_table(["Cell", "Transistors", "Table points", "Constraint tables",
                         "Measured core-min", "Model core-min"], rows, [28, 12, 12, 12, 14, 14])
    verdict = "within" if library <= BUDGET_CORE_MINUTES * 60 else "over"
    lines += wrap(f"The planned library comes to {library / 60:.1f} core-minutes by the model, "
                  f"{verdict} the budget of {BUDGET_CORE_MINUTES} core-minutes for "
                  "characterisation at two corners.")
    return "\n".join(lines) + "\n", library


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pin-state and cost tables")
    parser.add_argument("--cost", default="build/char/cost.json")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--run", default="the cost record of make views")
    parser.add_argument("--study", default=str(ROOT / "study" / "pincap" / "results.json"))
    parser.add_argument("--results", default="build/char/results.json")
    parser.add_argument("--mismatch", default=str(ROOT / "study" / "mux4" / "mismatch.json"))
    parser.add_argument("--out", default="doc/characterisation.rst")
    args = parser.parse_args(argv)
    try:
        text, library = document(load_table(), read_cost(args.cost), args.schematics, args.run,
                                 read_study(args.study), read_results(args.results),
                                 read_mismatch(args.mismatch))
    except DatasheetError as error:
        sys.exit(f"datasheet tables not written: {error}")
    Path(args.out).write_text(text)
    print(f"planned library {library / 60:.1f} core-minutes against {BUDGET_CORE_MINUTES}")


if __name__ == "__main__":
    main()
