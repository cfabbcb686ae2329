# ----------------------------------------------------------------------------
# compare.py  bf cells beside the nearest sg13g2_stdcell cells
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Put the repository root on the path, so that the file also runs as a plain script.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import libparse  # noqa: E402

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
}

CORNERS = (("tt", "tt_lib", "kit_tt_lib"),
           ("ss", "ss_lib", "kit_ss_lib"))

# common table point
SLEW_NS = 0.0186
LOAD_PF = 0.006

# --- pin mapping ---------------------------------------------------------------
# Every bf pin of an arc names the kit pin at the same position of the kit cell.

# a pin mapped to None has no counterpart, and its arcs are left out with a reason
PINS = {
    "bf_inv_1":   {"A": "A", "Y": "Y"},
    "bf_dlyasym": {"A": "A", "Z": "X"},
    "bf_buf_1":   {"A": "A", "X": "X"},
    "bf_nand2_1": {"A": "A", "B": "B", "Y": "Y"},
    "bf_tbuf":    {"A": None, "Z": "Z", "OE": None},
    "bf_cfgbit":  {"BL": "D", "WL": "GATE", "Q": "Q", "QB": None, "RWL": None, "RBL": None},
}

LEFT_OUT = {
    ("bf_tbuf", "A"):  "the load index of sg13g2_ebufn_2 starts at 8.4 fF, above the common point",
    ("bf_tbuf", "OE"): "sg13g2_ebufn_2 enables on a low TE_B, against a high OE here",
    ("bf_cfgbit", "QB"): "sg13g2_dlhq_1 has no complement output",
    ("bf_cfgbit", "RWL"): "sg13g2_dlhq_1 has no read port",
    ("bf_cfgbit", "RBL"): "sg13g2_dlhq_1 has no read port",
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


def related(groups, pin):
    return [group for group in groups if group.attributes.get("related_pin") == pin]


def arc(liberty, cell, pin, output):
    """Rise and fall delay (ns), switching energy (pJ), sense and grid placements."""
    where = f"{cell} {pin} to {output}"
    output_group = liberty.pin(cell, output)
    liberty.pin(cell, pin)

    timings = related(output_group.find("timing"), pin)
    if len(timings) != 1:
        raise CompareError(f"{liberty.path}: {where} has {len(timings)} timing groups, not one")
    timing = timings[0]
    places = set()
    delay = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        delay[edge], place = lookup(liberty, one(timing, kind, liberty, where), where)
        places.add(place)

    powers = related(output_group.find("internal_power"), pin)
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


def ratio(value, reference, where):
    if reference == 0:
        raise CompareError(f"{where}: kit value is zero, so no ratio can be formed")
    return value / reference


# --- comparison ----------------------------------------------------------------

def compare(paths, pins=PINS):
    cells = read_cells(paths["cells"])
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
            unmapped = [name for name in (pin, output) if mapping[name] is None]
            if unmapped:
                reason = LEFT_OUT.get((cell, unmapped[0]))
                if reason is None:
                    raise CompareError(f"{cell}: pin {unmapped[0]} is left out without a reason")
                if (cell, unmapped[0], reason) not in left_out:
                    left_out.append((cell, unmapped[0], reason))
                continue
            kit_pin, kit_output = mapping[pin], mapping[output]
            for corner, (own, kit) in libraries.items():
                mine = arc(own, cell, pin, output)
                theirs = arc(kit, kit_cell, kit_pin, kit_output)
                where = f"{corner} {cell} {pin} to {output}"
                if mine["sense"] != theirs["sense"]:
                    raise CompareError(f"{where} is {mine['sense']} but {kit_cell} {kit_pin} to "
                                       f"{kit_output} is {theirs['sense']}")
                places["bf"] |= mine["places"]
                places["kit"] |= theirs["places"]
                arcs.append({"corner": corner, "cell": cell, "kit": kit_cell,
                             "arc": (pin, output), "kit_arc": (kit_pin, kit_output),
                             "sense": mine["sense"], "bf": mine, "kit_values": theirs,
                             "rise_ratio": ratio(mine["rise"], theirs["rise"], where),
                             "fall_ratio": ratio(mine["fall"], theirs["fall"], where),
                             "energy_ratio": ratio(mine["energy"], theirs["energy"], where)})

    return {"conditions": conditions, "areas": areas, "arcs": arcs,
            "unmatched": unmatched, "left_out": left_out, "places": places}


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


def names(items):
    items = list(items)
    if len(items) < 3:
        return " and ".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def heading(lines, count, title):
    text = f"{count}. {title}"
    while lines and not lines[-1]:
        lines.pop()
    lines += ["", "", text, "=" * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}",
             ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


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
    untimed = [item["cell"] for item in areas if item["cell"] not in timed]

    # title and design
    title = "Comparison with sg13g2_stdcell"
    lines = [".. Generated by char/compare.py from the Liberty and LEF views. It must not be",
             "   edited, and is rewritten by running the script.", "",
             "=" * len(title), title, "=" * len(title), ""]
    intro = ("The bf cells are pitch-matched slices on rows of their own, drawn for the 1.2 V "
             "sg13_lv devices of the IHP SG13G2 PDK. Each bf cell is set here beside the "
             "nearest sg13g2_stdcell cell named in the cell list (benchfabric architecture, "
             "section 5) by area and, where it has timing arcs, by delay and switching energy.")
    if result["unmatched"]:
        verb, being = ("has", "is") if len(result["unmatched"]) == 1 else ("have", "are")
        intro += (f" {names(result['unmatched'])} {verb} no counterpart in the kit and {being} "
                  "not compared.")
    if untimed:
        verb, being = ("has", "is") if len(untimed) == 1 else ("have", "are")
        intro += f" {names(untimed)} {verb} no timing arcs and {being} compared by area only."
    for cell, pin, reason in result.get("left_out", []):
        intro += f" The arcs of {pin} of {cell} are not compared, because {reason}."
    lines += wrap(intro)
    lines += [""] + wrap(
        f"The figures were produced by char/compare.py on {shown(paths['tt_lib'])} and "
        f"{shown(paths['ss_lib'])} {origin}, with the kit's Liberty at the same corners and the "
        "LEF views of both libraries. Leakage, pin capacitance and output transition are not "
        "compared here.")

    # area
    heading(lines, 1, "Area")
    lines += wrap(
        f"The bf cells sit on a {length(height)} um row against the kit's {length(kit_height)} "
        f"um, which alone makes a bf cell {number(height_ratio, 2)} times the area of a kit "
        "cell of the same width. Areas are taken from the SIZE of each cell in the LEF views, "
        "and the ratio is the bf area over the kit area. The table below lists every compared "
        "cell.")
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
    if same:
        being, their = ("is", "its kit cell") if len(same) == 1 else ("are", "their kit cells")
        lines += wrap(f"{names(same)} {being} as wide as {their}, so the row height is the whole "
                      "of the ratio there.")
    for item in areas:
        if item["cell"] in same:
            continue
        width_ratio = item["size"][0] / item["kit_size"][0]
        share = ("its width sets most of the ratio" if abs(math.log(width_ratio)) >
                 abs(math.log(height_ratio)) else "the row height sets most of the ratio")
        lines += [""] + wrap(f"{item['cell']} is {number(width_ratio, 2)} times as wide as "
                             f"{item['kit']}, and {share} of {number(item['ratio'], 2)}.")

    if not arcs:
        return "\n".join(lines).rstrip() + "\n"

    # conditions
    heading(lines, 2, "Conditions")
    lines += wrap("Delay and energy are compared at the two corners below, each against the "
                  "kit's Liberty at the same supply and temperature.")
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
        key = (item["cell"], item["arc"])
        if key in seen:
            continue
        seen.add(key)
        rows.append([item["cell"], " to ".join(item["arc"]), item["kit"],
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
            rows.append([item["corner"], item["cell"], " to ".join(item["arc"]), edge,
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
    rows = [[item["corner"], item["cell"], " to ".join(item["arc"]),
             number(item["bf"]["energy"] * 1e3, 2), item["kit"],
             number(item["kit_values"]["energy"] * 1e3, 2), number(item["energy_ratio"], 2)]
            for item in arcs]
    lines += list_table(["Corner", "Cell", "Arc", "Energy (fJ)", "Kit cell", "Kit energy (fJ)",
                         "Ratio"], rows, [8, 14, 9, 11, 24, 12, 8])
    return "\n".join(lines).rstrip() + "\n"


def wrap(text, width=79):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


# --- command line --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the bf cells with sg13g2_stdcell.")
    for key, value in DEFAULTS.items():
        parser.add_argument("--" + key.replace("_", "-"), default=str(value))
    arguments = parser.parse_args(argv)
    paths = {key: Path(getattr(arguments, key)) for key in DEFAULTS}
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
