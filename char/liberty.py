# ----------------------------------------------------------------------------
# liberty.py  Liberty files from the characterisation results
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from char.decks import independent_inputs, load_corners, load_table

LIBRARY = "bf_slices"
MAX_TRANSITION_NS = 2.5      # of every input pin but a latch's data and enable


class WriteError(Exception):
    pass


def corner_tag(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    return f"{corner['name']}_{volts}V_{corner['temp']}C"


def library_name(corner):
    return f"{LIBRARY}_{corner_tag(corner)}"


def lef_area(lef_dir, cell):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise WriteError(f"{path} not found")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise WriteError(f"{path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, index, rows, indent, axes=("slew_ns", "load_pf")):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{row(index[axes[0]])}");',
             f'{pad}  index_2 ("{row(index[axes[1]])}");',
             f"{pad}  values ( \\"]
    for position, values in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{row(values)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


EDGES = {"cell_rise": "rise", "rise_transition": "rise", "rise_power": "rise",
         "cell_fall": "fall", "fall_transition": "fall", "fall_power": "fall"}


def output_edge(kind):
    """The output edge, rise or fall, of a delay, transition or power table."""
    if kind not in EDGES:
        raise WriteError(f"no output edge for a {kind} table")
    return EDGES[kind]


def total_load_index(index, capacitance, kind):
    """The load axis of a table as the total load on its output pin.

    A timer adds a three-state output's own capacitance to the net it drives, so
    such a table is indexed by the external load of its simulation plus the pin
    capacitance of the output's edge. An output without one (capacitance None)
    keeps the external load.
    """
    if capacitance is None:
        return index
    edge = output_edge(kind)
    return dict(index, load_pf=[load + capacitance[edge] for load in index["load_pf"]])


def arc_when(arc):
    """The Liberty when of an arc from the cell table, or None."""
    when = arc.get("when")
    return "&".join(key if level else f"!{key}" for key, level in when.items()) if when else None


def when_expression(inputs, code, complements=None):
    """Liberty condition of a leakage state; complement inputs take the other level."""
    levels = dict(zip(inputs, code))
    for pin, partner in (complements or {}).items():
        levels[pin] = "0" if levels[partner] == "1" else "1"
    return "&".join(name if level == "1" else f"!{name}" for name, level in levels.items())


def constraint_table_lines(kind, values, index, indent):
    return table_lines(kind, "bf_constraint", index, values, indent, axes=("data_ns", "enable_ns"))


def constraint_lines(name, enable, data, index):
    """Setup and hold of the data pin to the closing enable edge."""
    found = data.get("constraints", {})
    # setup: the data moves to the value before the edge; hold: it leaves the value after it
    plan = (("setup_falling", "setup_1", "setup_0"), ("hold_falling", "hold_0", "hold_1"))
    lines = []
    for timing_type, rise_key, fall_key in plan:
        if rise_key not in found or fall_key not in found:
            raise WriteError(f"{name} has no {timing_type} tables")
        lines += ["      timing () {", f'        related_pin : "{enable}";',
                  f"        timing_type : {timing_type};"]
        lines += constraint_table_lines("rise_constraint", found[rise_key], index, 8)
        lines += constraint_table_lines("fall_constraint", found[fall_key], index, 8)
        lines.append("      }")
    return lines


def pulse_lines(name, enable, data, index):
    found = data.get("constraints", {})
    if "pulse_1" not in found or "pulse_0" not in found:
        raise WriteError(f"{name} has no pulse-width tables")
    widths = [max(one, zero) for one, zero in zip(found["pulse_1"][0], found["pulse_0"][0])]
    return ["      timing () {", f'        related_pin : "{enable}";', "        timing_type : min_pulse_width;",
            "        rise_constraint (bf_pulse) {", f'          index_1 ("{row(index["enable_ns"])}");',
            f'          values ("{row(widths)}");', "        }", "      }"]


def cell_lines(name, entry, data, area, constraint_index=None):
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};"]
    leakage = data["leakage"]
    if not leakage:
        raise WriteError(f"{name} has no leakage")
    lines.append(f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};")
    inputs = entry.get("inputs", [])
    if inputs:
        for code, value in sorted(leakage.items()):
            when = when_expression(independent_inputs(entry), code, entry.get("complements"))
            lines += ["    leakage_power () {", f'      when : "{when}";',
                      f"      value : {number(value)};", "    }"]
    kind = entry.get("kind")
    if kind in ("tap", "fill"):
        lines += ["    dont_touch : true;", "    dont_use : true;"]
        lines.append("    is_filler_cell : true;" if kind == "fill" else "    is_physical_only : true;")
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]

    latch = entry.get("latch")
    if latch and not constraint_index:
        raise WriteError(f"{name} is a latch, but the table has no constraint index")
    if latch:
        lines += [f"    latch ({', '.join(latch['state'])}) {{",
                  f'      enable : "{latch["enable"]}";', f'      data_in : "{latch["data"]}";', "    }"]
    for pin in inputs:
        capacitance = data["capacitance"].get(pin)
        if capacitance is None:
            raise WriteError(f"{name} pin {pin} has no capacitance")
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
                  f"      rise_capacitance : {number(capacitance['rise'])};",
                  f"      fall_capacitance : {number(capacitance['fall'])};",
                  f"      max_transition : {number(max_transition(entry, pin, constraint_index))};"]
        if latch and pin == latch["enable"]:
            lines += ["      clock : true;"] + pulse_lines(name, pin, data, constraint_index)
        if latch and pin == latch["data"]:
            lines += constraint_lines(name, latch["enable"], data, constraint_index)
        lines.append("    }")

    for output, function in entry.get("function", {}).items():
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{function}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  "      max_capacitance : 0.3;"]
        enable = entry.get("three_state", {}).get(output)
        capacitance = None
        if enable:
            capacitance = data["capacitance"].get(output)
            if capacitance is None:
                raise WriteError(f"{name} three-state pin {output} has no capacitance")
            lines += [f'      three_state : "{enable}";',
                      f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
                      f"      rise_capacitance : {number(capacitance['rise'])};",
                      f"      fall_capacitance : {number(capacitance['fall'])};"]
        arcs = [arc for arc in data["arcs"] if arc["arc"]["output"] == output]
        if function in ("0", "1"):
            if arcs:
                raise WriteError(f"{name} constant output {output} has arcs")
            lines.append("    }")
            continue
        if not arcs:
            raise WriteError(f"{name} output {output} has no arc")
        for arc in sorted(arcs, key=lambda item: item["arc"]["pin"]):
            tables = arc["tables"]
            lines += ["      timing () {", f'        related_pin : "{arc["arc"]["pin"]}";',
                      f"        timing_sense : {arc['arc']['sense']};",
                      f"        timing_type : {arc['arc'].get('type', 'combinational')};"]
            when = arc_when(arc["arc"])
            if when:
                lines.append(f'        when : "{when}";')
            for kind_name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind_name in tables:
                    index = total_load_index(arc["index"], capacitance, kind_name)
                    lines += table_lines(kind_name, "bf_delay", index, tables[kind_name], 8)
            lines.append("      }")
        for arc in sorted(arcs, key=lambda item: item["arc"]["pin"]):
            if "rise_power" not in arc["tables"]:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc["arc"]["pin"]}";']
            when = arc_when(arc["arc"])
            if when:
                lines.append(f'        when : "{when}";')
            for kind_name in ("rise_power", "fall_power"):
                index = total_load_index(arc["index"], capacitance, kind_name)
                lines += table_lines(kind_name, "bf_energy", index, arc["tables"][kind_name], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def max_transition(entry, pin, constraint_index=None):
    """The slowest edge that a pin takes.

    A latch's data and enable pins end where their constraint axes end. Past
    that a timer would carry the tables' last line on, which the latch's needs
    do not follow, so it reports a slew violation instead.
    """
    latch = entry.get("latch")
    if latch and constraint_index and pin in (latch["data"], latch["enable"]):
        axis = constraint_index["data_ns" if pin == latch["data"] else "enable_ns"]
        return min(max(axis), MAX_TRANSITION_NS)
    return MAX_TRANSITION_NS


def check_reach(name, slews):
    """The delay tables hold every slew up to the default max_transition."""
    if not slews or max(slews) < MAX_TRANSITION_NS - 1e-9:
        raise WriteError(f"the {name} axis ends at {max(slews, default=0):g} ns, short of the "
                         f"{MAX_TRANSITION_NS:g} ns max_transition of the input pins")


def library_text(corner, table, results, lef_dir, source):
    index = table["index"]
    vdd = corner["vdd"]
    check_reach("slew_ns", index["slew_ns"])
    lines = [
        f"/* Generated by {source} from the extracted netlists of signoff extract. */",
        f"library ({library_name(corner)}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {corner['temp']};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {number(MAX_TRANSITION_NS)};",
        "  default_max_capacitance : 0.3;",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  voltage_map (VDD, {vdd});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner_tag(corner)}) {{",
        "    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {corner['temp']};",
        "  }",
        f"  default_operating_conditions : {corner_tag(corner)};",
        "  lu_table_template (bf_delay) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(index["slew_ns"])}");',
        f'    index_2 ("{row(index["load_pf"])}");',
        "  }",
        "  power_lut_template (bf_energy) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(index["slew_ns"])}");',
        f'    index_2 ("{row(index["load_pf"])}");',
        "  }",
    ]
    constraint = table.get("constraint")
    if constraint:
        lines += [
            "  lu_table_template (bf_constraint) {",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{row(constraint["data_ns"])}");',
            f'    index_2 ("{row(constraint["enable_ns"])}");',
            "  }",
            "  lu_table_template (bf_pulse) {",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{row(constraint["enable_ns"])}");',
            "  }",
        ]
    for name in results:
        data = results[name]
        for arc in data["arcs"]:
            arc["index"] = index
        lines += cell_lines(name, table[name], data, lef_area(lef_dir, name), constraint)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the bf Liberty files")
    parser.add_argument("--results", default="build/char/results.json")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    path = Path(args.results)
    if not path.is_file():
        sys.exit(f"{path} not found")
    results = json.loads(path.read_text())
    table = load_table()
    corners = load_corners()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name, corner in corners.items():
        if name not in results:
            sys.exit(f"no results for corner {name}")
        try:
            text = library_text(corner, table, results[name], args.lef, "char/liberty.py")
        except WriteError as error:
            sys.exit(f"Liberty not written: {error}")
        target = Path(args.out) / f"{library_name(corner)}.lib"
        target.write_text(text)
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
