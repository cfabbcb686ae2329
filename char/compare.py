# ----------------------------------------------------------------------------
# compare.py  bf cells beside the nearest sg13g2_stdcell cells
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Put the repository root on the path, so that the file also runs as a plain script.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import libparse  # noqa: E402
from char.liberty import arc_when  # noqa: E402
from char.rst import heading, list_table, names, wrap  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

DEFAULTS = {
    "tt_lib":     ROOT / "lib" / "bf_slices_tt_1p20V_25C.lib",
    "ss_lib":     ROOT / "lib" / "bf_slices_ss_1p08V_125C.lib",
    "kit_tt_lib": KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    "kit_ss_lib": KIT / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "lef":        ROOT / "lef",
    "kit_lef":    KIT / "lef" / "sg13g2_stdcell.lef",
    "cells":      ROOT / "char" / "cells.toml",
    "output":     ROOT / "doc" / "kit_comparison.rst",
    "pending":    ROOT / "signoff" / "pending",
}

CORNERS = (("tt", "tt_lib", "kit_tt_lib"),
           ("ss", "ss_lib", "kit_ss_lib"))

# common table point
SLEW_NS = 0.0186
LOAD_PF = 0.006

# --- limits --------------------------------------------------------------------
# Largest bf over kit ratio of a judged figure, unless the cell list gives the
# cell a limit of its own with a reason.

DELAY_LIMIT       = 1.15
CAPACITANCE_LIMIT = 1.15

FIGURES = ("cell_rise", "cell_fall", "capacitance")
ROW = "project:kit:"

# --- pin mapping ---------------------------------------------------------------
# Every bf pin of an arc names the kit pin at the same position of the kit cell.

# a pin mapped to None has no counterpart, and is left out below with a reason
PINS = {
    "bf_inv_1":   {"A": "A", "Y": "Y"},
    "bf_dlyasym": {"A": "A", "Z": "X"},
    "bf_buf_1":   {"A": "A", "X": "X"},
    "bf_nand2_1": {"A": "A", "B": "B", "Y": "Y"},
    "bf_tbuf":    {"A": "A", "Z": "Z", "OE": None},
    "bf_cfgbit":  {"BL": "D", "WL": "GATE", "Q": "Q", "QB": None, "RWL": None, "RWLB": None,
                   "RBL": None},
    "bf_mux4":    {"I0": "A0", "I1": "A1", "I2": "A2", "I3": "A3", "S0": "S0", "S1": "S1", "Z": "X"},
}

# arcs left out of delay and energy
LEFT_OUT = {
    ("bf_tbuf", "A"):  "the load index of sg13g2_ebufn_2 starts at 8.4 fF, above the common point",
    ("bf_tbuf", "OE"): "sg13g2_ebufn_2 enables on a low TE_B, against a high OE here",
    ("bf_cfgbit", "QB"): "sg13g2_dlhq_1 has no complement output",
    ("bf_cfgbit", "RWL"): "sg13g2_dlhq_1 has no read port",
    ("bf_cfgbit", "RBL"): "sg13g2_dlhq_1 has no read port",
    ("bf_cfgbit", "RWLB"): "sg13g2_dlhq_1 has no read port",
}

# input pins whose capacitance is not judged
CAPACITANCE_LEFT_OUT = {
    ("bf_tbuf", "OE"):    "OE drives the enable inverter and the NMOS of a drive 1 output stack, "
                          "while TE_B of sg13g2_ebufn_2 drives its enable inverter and the PMOS "
                          "of a drive 2 stack, so the ratio would measure the two output stages "
                          "and not the input",
    ("bf_cfgbit", "RWL"): "sg13g2_dlhq_1 has no read port",
    ("bf_cfgbit", "RWLB"): "sg13g2_dlhq_1 has no read port",
}

# input pins whose arcs are left out but whose capacitance is judged
CAPACITANCE_ONLY = {
    ("bf_tbuf", "A"): "A of both cells is the gate of one data inverter ahead of the output "
                      "stack, and pin capacitance has no load index",
}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class CompareError(Exception):
    pass


# --- inputs --------------------------------------------------------------------

class Liberty:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.library = libparse.read(self.path)
        except (libparse.LibertyError, OSError, UnicodeDecodeError) as error:
            raise CompareError(f"{self.path}: {error}") from None
        self.name = self.library.args[0] if self.library.args else self.path.stem
        self.templates = libparse.templates(self.library)
        self.check_units()

    def check_units(self):
        # Delays are read in ns and energies in pJ (1 V times 1 pF), so other units stop the run.
        time_unit = self.library.attributes.get("time_unit")
        voltage_unit = self.library.attributes.get("voltage_unit")
        load_unit = self.library.complex.get("capacitive_load_unit")
        load_ok = (load_unit is not None and len(load_unit[0]) == 2
                   and load_unit[0][0] in ("1", "1.0") and load_unit[0][1].lower() == "pf")
        if time_unit != "1ns" or voltage_unit != "1V" or not load_ok:
            raise CompareError(f"{self.path}: units are time {time_unit}, voltage {voltage_unit}, "
                               f"load {load_unit}, not 1ns, 1V and 1 pF")

    def cell(self, name):
        found = self.library.find("cell", name)
        if len(found) != 1:
            raise CompareError(f"{self.path}: cell {name} not found in library {self.name}")
        return found[0]

    def pin(self, cell, name):
        found = self.cell(cell).find("pin", name)
        if len(found) != 1:
            raise CompareError(f"{self.path}: pin {name} of {cell} not found in library "
                               f"{self.name}")
        return found[0]

    def condition(self, attribute):
        value = self.library.attributes.get(attribute)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise CompareError(f"{self.path}: {attribute} is {value!r}") from None


def read_lef(paths):
    """Width and height of every MACRO in the given LEF files."""
    sizes = {}
    for path in paths:
        macro = None
        try:
            lines = Path(path).read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise CompareError(f"{path}: {error}") from None
        for number, line in enumerate(lines, 1):
            words = line.replace(";", " ; ").split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) >= 2:
                macro = words[1]
                if macro in sizes:
                    raise CompareError(f"{path}:{number}: MACRO {macro} is defined twice")
            elif words[0] == "END" and macro is not None and words[1:2] == [macro]:
                if macro not in sizes:
                    raise CompareError(f"{path}: MACRO {macro} has no SIZE")
                macro = None
            elif words[0] == "SIZE" and macro is not None:
                if len(words) < 5 or words[2] != "BY" or words[4] != ";":
                    raise CompareError(f"{path}:{number}: unparsed SIZE line {line.strip()!r}")
                try:
                    sizes[macro] = (float(words[1]), float(words[3]))
                except ValueError:
                    raise CompareError(f"{path}:{number}: unparsed SIZE line "
                                       f"{line.strip()!r}") from None
        if macro is not None:
            raise CompareError(f"{path}: MACRO {macro} has no END")
    return sizes


def lef_files(path):
    path = Path(path)
    if path.is_dir():
        files = sorted(path.glob("*.lef"))
        if not files:
            raise CompareError(f"LEF folder {path} holds no .lef file")
        return files
    if not path.is_file():
        raise CompareError(f"LEF {path} not found")
    return [path]


def macro_size(sizes, cell, where):
    if cell not in sizes:
        raise CompareError(f"{where}: no MACRO {cell}")
    return sizes[cell]


def read_cells(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"cell table {path} not found")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: {error}") from None
    return {name: entry for name, entry in table.items()
            if name.startswith("bf_") and isinstance(entry, dict)}


def read_limits(cells):
    """(cell, figure): (limit, reason) for every limit a cell states of its own."""
    limits = {}
    for cell, entry in cells.items():
        items = entry.get("kit_limit", [])
        if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
            raise CompareError(f"{cell}: kit_limit is not a list of tables")
        if items and not entry.get("kit"):
            raise CompareError(f"{cell} states a kit limit but has no kit cell")
        for item in items:
            unknown = sorted(set(item) - {"figure", "limit", "reason"})
            if unknown:
                raise CompareError(f"{cell}: kit_limit has unknown keys {unknown}")
            figure, value, reason = item.get("figure"), item.get("limit"), item.get("reason")
            if figure not in FIGURES:
                raise CompareError(f"{cell}: kit_limit figure {figure!r} is not one of "
                                   f"{', '.join(FIGURES)}")
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise CompareError(f"{cell}: the {figure} limit {value!r} is not a positive number")
            if not isinstance(reason, str) or not reason.strip():
                raise CompareError(f"{cell}: the {figure} limit of {value} has no reason")
            if (cell, figure) in limits:
                raise CompareError(f"{cell}: the {figure} limit is stated twice")
            limits[(cell, figure)] = (float(value), " ".join(reason.split()))
    return limits


# --- table lookup --------------------------------------------------------------

def placement(index, value):
    """None on a grid point, else the two grid points around the value."""
    for point in index:
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return None
    for low, high in zip(index, index[1:]):
        if low < value < high:
            return (low, high)
    raise CompareError(f"{value} lies outside the index {index[0]} to {index[-1]}")


def lookup(liberty, group, where):
    """Value of a table at the common point, with its placement on the grid."""
    template = liberty.templates.get(group.args[0] if group.args else None)
    if template is None:
        raise CompareError(f"{liberty.path}: {where} {group.kind} has no table template")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    try:
        table = libparse.Table(group, liberty.templates)
    except libparse.LibertyError as error:
        raise CompareError(f"{liberty.path}: {where} {group.kind}: {error}") from None

    # The template decides which index is the slew, so a swapped template is read correctly.
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        slew_index, load_index, point = table.index_1, table.index_2, (SLEW_NS, LOAD_PF)
    elif variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        slew_index, load_index, point = table.index_2, table.index_1, (LOAD_PF, SLEW_NS)
    else:
        raise CompareError(f"{liberty.path}: {where} {group.kind} has variables {variables}, "
                           "not an input slew and an output load")

    try:
        place = (placement(slew_index, SLEW_NS), placement(load_index, LOAD_PF))
    except CompareError as error:
        raise CompareError(f"{liberty.path}: {where} {group.kind}: {error}") from None
    return table.lookup(*point), place


def one(group, kind, liberty, where):
    found = group.find(kind)
    if len(found) != 1:
        raise CompareError(f"{liberty.path}: {where} has {len(found)} {kind} tables, not one")
    return found[0]


def literals(text):
    """A Liberty when as a set of (pin, level), in either library's notation."""
    found = set()
    for word in re.split(r"[&*]", text.replace("(", "").replace(")", "")):
        word = word.strip()
        if not re.fullmatch(r"!?\w+", word):
            raise CompareError(f"unparsed when {text!r}")
        found.add((word.lstrip("!"), 0 if word.startswith("!") else 1))
    return frozenset(found)


def related(groups, pin, when=None):
    """The groups of a related pin; where a pin has several, those whose when is the given set."""
    found = [group for group in groups if group.attributes.get("related_pin") == pin]
    if len(found) > 1 and when is not None:
        found = [group for group in found
                 if "when" in group.attributes and literals(group.attributes["when"]) == when]
    return found


def arc(liberty, cell, pin, output, when=None):
    """Rise and fall delay (ns), switching energy (pJ), sense and grid placements."""
    where = f"{cell} {pin} to {output}" + (f" when {sorted(when)}" if when else "")
    output_group = liberty.pin(cell, output)
    liberty.pin(cell, pin)

    timings = related(output_group.find("timing"), pin, when)
    if len(timings) != 1:
        raise CompareError(f"{liberty.path}: {where} has {len(timings)} timing groups, not one")
    timing = timings[0]
    places = set()
    delay = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        delay[edge], place = lookup(liberty, one(timing, kind, liberty, where), where)
        places.add(place)

    powers = related(output_group.find("internal_power"), pin, when)
    if len(powers) != 1:
        raise CompareError(f"{liberty.path}: {where} has {len(powers)} internal_power groups, "
                           "not one")
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        value, place = lookup(liberty, one(powers[0], kind, liberty, where), where)
        energy += value
        places.add(place)

    return {"rise": delay["rise"], "fall": delay["fall"], "energy": energy,
            "sense": timing.attributes.get("timing_sense"), "places": places}


def capacitance(liberty, cell, pin):
    value = liberty.pin(cell, pin).attributes.get("capacitance")
    try:
        found = float(value)
    except (TypeError, ValueError):
        found = math.nan
    if not math.isfinite(found) or found <= 0:
        raise CompareError(f"{liberty.path}: pin {pin} of {cell} has capacitance {value!r}")
    return found


def ratio(value, reference, where):
    if reference == 0:
        raise CompareError(f"{where}: kit value is zero, so no ratio can be formed")
    return value / reference


# --- comparison ----------------------------------------------------------------

def compare(paths, pins=PINS):
    cells = read_cells(paths["cells"])
    limits = read_limits(cells)
    sizes = read_lef(lef_files(paths["lef"]))
    kit_sizes = read_lef(lef_files(paths["kit_lef"]))
    libraries = {}
    for corner, own, kit in CORNERS:
        libraries[corner] = (Liberty(paths[own]), Liberty(paths[kit]))

    # same supply and temperature on both sides
    conditions = []
    for corner, (own, kit) in libraries.items():
        voltage, temperature = own.condition("nom_voltage"), own.condition("nom_temperature")
        kit_voltage, kit_temperature = kit.condition("nom_voltage"), kit.condition("nom_temperature")
        if not (math.isclose(voltage, kit_voltage) and math.isclose(temperature, kit_temperature)):
            raise CompareError(f"corner {corner}: {own.name} is at {voltage} V, {temperature} C, "
                               f"but {kit.name} is at {kit_voltage} V, {kit_temperature} C")
        conditions.append({"corner": corner, "voltage": voltage, "temperature": temperature,
                           "library": own.name, "kit_library": kit.name})

    areas, arcs, unmatched, left_out = [], [], [], []
    capacitances, unjudged, judged_alone = [], [], []
    places = {"bf": set(), "kit": set()}
    for cell, entry in cells.items():
        kit_cell = entry.get("kit")
        if not kit_cell:
            unmatched.append(cell)
            continue

        # area
        width, height = macro_size(sizes, cell, paths["lef"])
        kit_width, kit_height = macro_size(kit_sizes, kit_cell, paths["kit_lef"])
        areas.append({"cell": cell, "kit": kit_cell, "size": (width, height),
                      "kit_size": (kit_width, kit_height),
                      "ratio": ratio(width * height, kit_width * kit_height, cell)})
        for own, kit in libraries.values():
            own.cell(cell)
            kit.cell(kit_cell)

        # arcs
        for item in entry.get("arcs", []):
            pin, output = item["pin"], item["output"]
            mapping = pins.get(cell)
            if mapping is None:
                raise CompareError(f"{cell} has arcs but no pin mapping in char/compare.py")
            for name in (pin, output):
                if name not in mapping:
                    raise CompareError(f"{cell}: pin {name} has no kit pin in the mapping of "
                                       "char/compare.py")
            left = [name for name in (pin, output) if (cell, name) in LEFT_OUT]
            if left:
                reason = LEFT_OUT[(cell, left[0])]
                if (cell, left[0], reason) not in left_out:
                    left_out.append((cell, left[0], reason))
                continue
            unmapped = [name for name in (pin, output) if mapping[name] is None]
            if unmapped:
                raise CompareError(f"{cell}: pin {unmapped[0]} is left out without a reason")
            kit_pin, kit_output = mapping[pin], mapping[output]

            # arcs of one pin told apart by their when match the kit's arc of the same condition
            twins = [other for other in entry["arcs"] if (other["pin"], other["output"]) == (pin, output)]
            condition = item.get("when") if len(twins) > 1 else None
            own_when = kit_when = None
            if condition:
                if any(mapping.get(name) is None for name in condition):
                    raise CompareError(f"{cell}: the when of {pin} to {output} names an unmapped pin")
                own_when = frozenset(condition.items())
                kit_when = frozenset((mapping[name], level) for name, level in condition.items())
            label = arc_when({"when": condition})
            for corner, (own, kit) in libraries.items():
                mine = arc(own, cell, pin, output, own_when)
                theirs = arc(kit, kit_cell, kit_pin, kit_output, kit_when)
                where = f"{corner} {cell} {pin} to {output}" + (f" when {label}" if label else "")
                if mine["sense"] != theirs["sense"]:
                    raise CompareError(f"{where} is {mine['sense']} but {kit_cell} {kit_pin} to "
                                       f"{kit_output} is {theirs['sense']}")
                places["bf"] |= mine["places"]
                places["kit"] |= theirs["places"]
                arcs.append({"corner": corner, "cell": cell, "kit": kit_cell,
                             "arc": (pin, output), "kit_arc": (kit_pin, kit_output), "when": label,
                             "sense": mine["sense"], "bf": mine, "kit_values": theirs,
                             "rise_ratio": ratio(mine["rise"], theirs["rise"], where),
                             "fall_ratio": ratio(mine["fall"], theirs["fall"], where),
                             "energy_ratio": ratio(mine["energy"], theirs["energy"], where)})

        # input capacitance
        inputs = entry.get("inputs", [])
        if inputs and pins.get(cell) is None:
            raise CompareError(f"{cell} has inputs but no pin mapping in char/compare.py")
        for pin in inputs:
            mapping = pins[cell]
            if pin not in mapping:
                raise CompareError(f"{cell}: pin {pin} has no kit pin in the mapping of "
                                   "char/compare.py")
            if mapping[pin] is None:
                reason = CAPACITANCE_LEFT_OUT.get((cell, pin))
                if reason is None:
                    raise CompareError(f"{cell}: the capacitance of pin {pin} is left out "
                                       "without a reason")
                unjudged.append((cell, pin, reason))
                continue
            if (cell, pin) in LEFT_OUT:
                reason = CAPACITANCE_ONLY.get((cell, pin))
                if reason is None:
                    raise CompareError(f"{cell}: the arcs of pin {pin} are left out, but no "
                                       "reason says why its capacitance is judged")
                judged_alone.append((cell, pin, reason))
            for corner, (own, kit) in libraries.items():
                mine = capacitance(own, cell, pin)
                theirs = capacitance(kit, kit_cell, mapping[pin])
                capacitances.append({"corner": corner, "cell": cell, "kit": kit_cell,
                                     "pin": pin, "kit_pin": mapping[pin], "bf": mine,
                                     "kit_value": theirs,
                                     "ratio": ratio(mine, theirs, f"{corner} {cell} {pin}")})

    return {"conditions": conditions, "areas": areas, "arcs": arcs,
            "unmatched": unmatched, "left_out": left_out, "places": places,
            "capacitances": capacitances, "unjudged": unjudged, "judged_alone": judged_alone,
            "limits": limits}


# --- judgement -------------------------------------------------------------------

def arc_label(item, joint=" to ", condition=" when "):
    text = joint.join(item["arc"])
    return text + condition + item["when"] if item.get("when") else text


def judge(result):
    """Every judged figure with its ratio, limit and verdict, tt before ss."""
    limits = result["limits"]
    order = [item["cell"] for item in result["areas"]]
    corners = [corner for corner, _, _ in CORNERS]
    rows = []

    def add(item, what, figure, value, reference, unit, scale, default):
        limit, reason = limits.get((item["cell"], figure), (default, None))
        where = f"{item['corner']} {item['cell']} {what}"
        for found in (value, reference):
            if not math.isfinite(found) or found <= 0:
                raise CompareError(f"{where}: {figure} of {found} is not a positive figure")
        share = ratio(value, reference, where)
        rows.append({"cell": item["cell"], "kit": item["kit"], "corner": item["corner"],
                     "figure": figure, "what": f"{what}/{figure}/{item['corner']}",
                     "value": value * scale, "kit_value": reference * scale, "unit": unit,
                     "ratio": share, "limit": limit, "reason": reason, "ok": share <= limit})

    for item in result["arcs"]:
        for edge in ("rise", "fall"):
            add(item, arc_label(item, "-", "@"), f"cell_{edge}", item["bf"][edge],
                item["kit_values"][edge], "ps", 1e3, DELAY_LIMIT)
    for item in result["capacitances"]:
        add(item, item["pin"], "capacitance", item["bf"], item["kit_value"], "fF", 1e3,
            CAPACITANCE_LIMIT)

    used = {(row["cell"], row["figure"]) for row in rows}
    for cell, figure in limits:
        if (cell, figure) not in used:
            raise CompareError(f"{cell}: the {figure} limit of the cell list applies to no "
                               "judged figure")
    return sorted(rows, key=lambda row: (corners.index(row["corner"]), order.index(row["cell"])))


def listed_misses(path):
    """CELL/FIGURE keys that stand on the pending list, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"pending list {path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    listed = {}
    for number, line in enumerate(lines, 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(ROW):
            continue
        key = fields[0][len(ROW):]
        if len(fields) < 2:
            raise CompareError(f"{path}:{number}: row {fields[0]} has no reason")
        if key in listed:
            raise CompareError(f"{path}:{number}: row {fields[0]} stands twice")
        listed[key] = fields[1].strip()
    return listed


def row_key(row):
    return f"{row['cell']}/{row['what']}"


def sort_rows(rows, listed):
    """Failing rows split into unlisted and listed, and listed keys under which nothing fails."""
    failing = [row for row in rows if not row["ok"]]
    unlisted = [row for row in failing if row_key(row) not in listed]
    covered = [row for row in failing if row_key(row) in listed]
    failed = {row_key(row) for row in failing}
    stale = sorted(name for name in listed if name not in failed)
    return unlisted, covered, stale


def check_lines(rows, listed):
    lines = [f"{'cell':12s} {'figure':22s} {'bf':>10s} {'kit':>10s} {'ratio':>7s} "
             f"{'limit':>6s}  result"]
    for row in rows:
        verdict = "pass" if row["ok"] else ("FAIL listed" if row_key(row) in listed else "FAIL")
        digits = 1 if row["unit"] == "ps" else 2
        lines.append(f"{row['cell']:12s} {row['what']:22s} "
                     f"{row['value']:7.{digits}f} {row['unit']} "
                     f"{row['kit_value']:7.{digits}f} {row['unit']} "
                     f"{row['ratio']:7.3f} {row['limit']:>6g}  {verdict}")
    return lines


# --- document ------------------------------------------------------------------

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value, digits):
    return f"{value:.{digits}f}"


def length(value):
    return f"{value:g}"








def placement_sentence(who, places):
    sentences = []
    for slew, load in sorted(places, key=str):
        if slew is None and load is None:
            sentences.append(f"In the {who} tables both values are grid points, so the figures "
                             "are read without interpolation.")
            continue
        parts = []
        for axis, place, unit in (("slew", slew, "ns"), ("load", load, "pF")):
            if place is None:
                parts.append(f"the {axis} is a grid point")
            else:
                parts.append(f"the {axis} lies between {length(place[0])} {unit} and "
                             f"{length(place[1])} {unit}")
        sentences.append(f"In the {who} tables {' and '.join(parts)}, so the figures are "
                         "interpolated.")
    return sentences


def unique(values, what):
    found = sorted(set(values))
    if len(found) != 1:
        raise CompareError(f"{what} cells have heights {found}, not one row height")
    return found[0]


def render(result, paths):
    areas = result["areas"]
    order = [corner for corner, _, _ in CORNERS]
    arcs = sorted(result["arcs"], key=lambda item: order.index(item["corner"]))
    height = unique([item["size"][1] for item in areas], "bf")
    kit_height = unique([item["kit_size"][1] for item in areas], "kit")
    height_ratio = height / kit_height
    committed = all(Path(paths[key]).resolve() == Path(DEFAULTS[key]).resolve()
                    for key in ("tt_lib", "ss_lib"))
    origin = "as committed" if committed else "as given"
    timed = sorted({item["cell"] for item in arcs}, key=[a["cell"] for a in areas].index)
    loaded = {item["cell"] for item in result["capacitances"]}
    untimed = [item["cell"] for item in areas
               if item["cell"] not in timed and item["cell"] not in loaded]
    loaded_only = [item["cell"] for item in areas
                   if item["cell"] not in timed and item["cell"] in loaded]

    # title and design
    title = "Comparison with sg13g2_stdcell"
    lines = [".. Generated by char/compare.py from the Liberty and LEF views. It must not be",
             "   edited, and is rewritten by running the script.", "",
             "=" * len(title), title, "=" * len(title), ""]
    intro = ("The bf cells are pitch-matched slices on rows of their own, drawn for the 1.2 V "
             "sg13_lv devices of the IHP SG13G2 PDK. Each bf cell is set here beside the "
             "nearest sg13g2_stdcell cell named in the cell list (benchfabric architecture, "
             "section 5) by area, by input capacitance and, where it has timing arcs, by delay and "
             "switching energy. Delay and input capacitance are judged against the limits of "
             "section 5.")
    if result["unmatched"]:
        verb, being = ("has", "is") if len(result["unmatched"]) == 1 else ("have", "are")
        intro += (f" {names(result['unmatched'])} {verb} no counterpart in the kit and {being} "
                  "not compared.")
    if untimed:
        verb, being = ("has", "is") if len(untimed) == 1 else ("have", "are")
        intro += f" {names(untimed)} {verb} no timing arcs and {being} compared by area only."
    if loaded_only:
        verb, being = ("has", "is") if len(loaded_only) == 1 else ("have", "are")
        intro += (f" {names(loaded_only)} {verb} no compared timing arcs and {being} compared by "
                  "area and input capacitance.")
    for cell, pin, reason in result.get("left_out", []):
        intro += f" The arcs of {pin} of {cell} are not compared, because {reason}."
    lines += wrap(intro)
    lines += [""] + wrap(
        f"The figures were produced by char/compare.py on {shown(paths['tt_lib'])} and "
        f"{shown(paths['ss_lib'])} {origin}, with the kit's Liberty at the same corners and the "
        "LEF views of both libraries. Leakage, output pin capacitance and output transition "
        "are not compared here.")

    # area
    heading(lines, 1, "Area")
    if math.isclose(height, kit_height):
        rows_sentence = (f"The bf cells sit on rows as high as the kit's ({length(height)} um), so "
                         "an area ratio is a width ratio.")
    else:
        rows_sentence = (f"The bf cells sit on a {length(height)} um row against the kit's "
                         f"{length(kit_height)} um, which alone makes a bf cell "
                         f"{number(height_ratio, 2)} times the area of a kit cell of the same width.")
    lines += wrap(
        f"{rows_sentence} Areas are taken from the SIZE of each cell in the LEF views, and the "
        "ratio is the bf area over the kit area. The table below lists every compared cell.")
    lines += [""]
    rows = []
    for item in areas:
        (width, tall), (kit_width, kit_tall) = item["size"], item["kit_size"]
        rows.append([item["cell"], f"{length(width)} x {length(tall)}",
                     number(width * tall, 4), item["kit"],
                     f"{length(kit_width)} x {length(kit_tall)}",
                     number(kit_width * kit_tall, 4), number(item["ratio"], 2)])
    lines += list_table(["Cell", "Size (um)", "Area (um2)", "Kit cell", "Kit size (um)",
                         "Kit area (um2)", "Ratio"], rows, [16, 13, 11, 22, 13, 12, 8])
    same = [item["cell"] for item in areas if math.isclose(item["size"][0], item["kit_size"][0])]
    if math.isclose(height, kit_height):
        if same:
            being, their = ("is", "its kit cell") if len(same) == 1 else ("are", "their kit cells")
            lines += wrap(f"{names(same)} {being} as wide as {their}.")
    else:
        if same:
            being, their = ("is", "its kit cell") if len(same) == 1 else ("are", "their kit cells")
            lines += wrap(f"{names(same)} {being} as wide as {their}, so the row height is the "
                          "whole of the ratio there.")
        for item in areas:
            if item["cell"] in same:
                continue
            width_ratio = item["size"][0] / item["kit_size"][0]
            share = ("its width sets most of the ratio" if abs(math.log(width_ratio)) >
                     abs(math.log(height_ratio)) else "the row height sets most of the ratio")
            lines += [""] + wrap(f"{item['cell']} is {number(width_ratio, 2)} times as wide as "
                                 f"{item['kit']}, and {share} of {number(item['ratio'], 2)}.")

    if not arcs:
        limits_section(lines, 2, result)
        return "\n".join(lines).rstrip() + "\n"

    # conditions
    heading(lines, 2, "Conditions")
    lines += wrap("Delay, energy and input capacitance are compared at the two corners below, "
                  "each against the kit's Liberty at the same supply and temperature.")
    lines += [""]
    rows = [[item["corner"], number(item["voltage"], 2), length(item["temperature"]),
             item["library"], item["kit_library"]] for item in result["conditions"]]
    lines += list_table(["Corner", "VDD (V)", "Temperature (C)", "bf library", "Kit library"],
                        rows, [10, 10, 14, 30, 36])
    lines += wrap(
        f"Every figure is read at one common table point, an input slew of {length(SLEW_NS)} ns "
        f"and a load of {length(LOAD_PF)} pF. The two libraries use different index grids, so "
        "each value is found by bilinear interpolation in its own table. "
        + " ".join(placement_sentence("bf", result["places"]["bf"])
                   + placement_sentence("kit", result["places"]["kit"])))
    lines += [""] + wrap(
        "Arcs are paired through the pin mapping below, which matches pins by position where "
        "the names differ. The mapping is held in char/compare.py, which stops with an error "
        "when a mapped pin is missing from either library or when the two timing senses "
        "differ.")
    lines += [""]
    rows, seen = [], set()
    for item in arcs:
        key = (item["cell"], item["arc"], item.get("when"))
        if key in seen:
            continue
        seen.add(key)
        rows.append([item["cell"], arc_label(item), item["kit"],
                     " to ".join(item["kit_arc"]), item["sense"]])
    lines += list_table(["Cell", "Arc", "Kit cell", "Kit arc", "Timing sense"], rows,
                        [16, 12, 24, 12, 20])

    # delay
    heading(lines, 3, "Delay")
    lines += wrap("Rise is the delay to a rising output (cell_rise) and fall the delay to a "
                  "falling output (cell_fall). Delays are in ps, and the ratio is the bf delay "
                  "over the kit delay. The table below gives both edges of every arc at both "
                  "corners.")
    lines += [""]
    rows = []
    for item in arcs:
        for edge in ("rise", "fall"):
            rows.append([item["corner"], item["cell"], arc_label(item), edge,
                         number(item["bf"][edge] * 1e3, 1), item["kit"],
                         number(item["kit_values"][edge] * 1e3, 1),
                         number(item[f"{edge}_ratio"], 2)])
    lines += list_table(["Corner", "Cell", "Arc", "Output edge", "Delay (ps)", "Kit cell",
                         "Kit delay (ps)", "Ratio"], rows, [8, 14, 9, 9, 10, 22, 10, 8])

    # energy
    heading(lines, 4, "Switching energy")
    lines += wrap("The switching energy of an arc is the sum of rise_power and fall_power of its "
                  "internal_power tables at the common point, in fJ. Only the sum is compared, "
                  "because the split of internal energy between the two output edges depends on "
                  "how each library was characterised. The table below gives the energy of "
                  "every arc at both corners.")
    lines += [""]
    rows = [[item["corner"], item["cell"], arc_label(item),
             number(item["bf"]["energy"] * 1e3, 2), item["kit"],
             number(item["kit_values"]["energy"] * 1e3, 2), number(item["energy_ratio"], 2)]
            for item in arcs]
    lines += list_table(["Corner", "Cell", "Arc", "Energy (fJ)", "Kit cell", "Kit energy (fJ)",
                         "Ratio"], rows, [8, 14, 9, 11, 24, 12, 8])

    limits_section(lines, 5, result)
    return "\n".join(lines).rstrip() + "\n"


def limits_section(lines, count, result):
    rows = judge(result)
    heading(lines, count, "Limits")
    if DELAY_LIMIT == CAPACITANCE_LIMIT:
        general = f"{number(DELAY_LIMIT, 2)} for both"
    else:
        general = (f"{number(DELAY_LIMIT, 2)} for delay and {number(CAPACITANCE_LIMIT, 2)} for "
                   "input capacitance")
    lines += wrap(
        "The kit check (make kitcheck) judges the delay of every compared arc at both output "
        "edges (cell_rise and cell_fall at the common point) and the input capacitance of every "
        "input pin with a kit counterpart (the Liberty capacitance of the pin), at both corners. "
        "Each figure is judged by its ratio, the bf figure over the kit figure. The ratio may be "
        f"at most {general}, unless the cell list states another limit for the cell with a "
        "reason.")
    lines += [""]
    limits = result["limits"]
    if limits:
        lines += wrap("The limits below are stated in the cell list and replace the general "
                      "limit for the figure named.")
        lines += [""]
        table = [[cell, figure, length(limit), reason]
                 for (cell, figure), (limit, reason) in limits.items()]
        lines += list_table(["Cell", "Figure", "Limit", "Reason"], table, [14, 12, 8, 66])
    else:
        lines += wrap("No cell states a limit of its own.") + [""]

    notes = [f"The capacitance of {pin} of {cell} is judged although its arcs are left out, "
             f"because {reason}." for cell, pin, reason in result["judged_alone"]]
    notes += [f"The capacitance of {pin} of {cell} is not judged, because {reason}."
              for cell, pin, reason in result["unjudged"]]
    if notes:
        lines += wrap(" ".join(notes)) + [""]

    lines += wrap(
        "A figure over its limit fails the check unless the sign-off pending list holds the row "
        f"{ROW}CELL/FIGURE with a reason, where FIGURE is named as in the table below (for "
        f"example {ROW}bf_inv_1/A-Y/cell_fall/tt). A listed row under which no figure fails is "
        "stale and also fails the check. The verdicts below are against the limits alone.")
    lines += [""]
    failing = [row for row in rows if not row["ok"]]
    exceed = "exceeds its limit" if len(failing) == 1 else "exceed them"
    lines += wrap(f"Of the {len(rows)} judged figures, {len(rows) - len(failing)} are within "
                  f"their limits and {len(failing)} {exceed}. The table below gives every "
                  "judged figure with its ratio, limit and verdict.")
    lines += [""]
    table = []
    for row in rows:
        digits = 1 if row["unit"] == "ps" else 2
        table.append([row["cell"], row["what"], f"{number(row['value'], digits)} {row['unit']}",
                      f"{number(row['kit_value'], digits)} {row['unit']}",
                      number(row["ratio"], 3), length(row["limit"]),
                      "pass" if row["ok"] else "fail"])
    lines += list_table(["Cell", "Figure", "bf", "Kit", "Ratio", "Limit", "Verdict"], table,
                        [14, 24, 12, 12, 8, 8, 8])




# --- command line --------------------------------------------------------------

def check(paths):
    try:
        rows = judge(compare(paths))
        listed = listed_misses(paths["pending"])
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    unlisted, covered, stale = sort_rows(rows, listed)
    print("\n".join(check_lines(rows, listed)))
    for row in unlisted:
        print(f"over its limit and not on the pending list: {ROW}{row_key(row)}")
    for name in stale:
        print(f"pending row {ROW}{name} lists no failing figure: remove the row")
    failing = len(unlisted) + len(covered)
    print(f"{len(rows)} figures judged, {len(rows) - failing} passed, {failing} failed, "
          f"{len(covered)} of them listed on the pending list, {len(stale)} stale rows")
    if not rows:
        print("compare: no figure was judged", file=sys.stderr)
    return 1 if unlisted or stale or not rows else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the bf cells with sg13g2_stdcell.")
    parser.add_argument("--check", action="store_true",
                        help="judge delay and input capacitance against their limits")
    for key, value in DEFAULTS.items():
        parser.add_argument("--" + key.replace("_", "-"), default=str(value))
    arguments = parser.parse_args(argv)
    paths = {key: Path(getattr(arguments, key)) for key in DEFAULTS}
    if arguments.check:
        return check(paths)
    try:
        text = render(compare(paths), paths)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    paths["output"].parent.mkdir(parents=True, exist_ok=True)
    paths["output"].write_text(text)
    print(f"compare: wrote {shown(paths['output'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
