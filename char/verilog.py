# ----------------------------------------------------------------------------
# verilog.py  specify delays of the cell models from Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from char import libparse

SLEW_NS = 0.02
LOAD_PF = 0.005
MARK = "// specify delays written by char/verilog.py from the tt Liberty"
CHECKS = ("setup_falling", "hold_falling", "setup_rising", "hold_rising", "min_pulse_width")


class SpecifyError(Exception):
    pass


def nearest(index, value):
    return min(range(len(index)), key=lambda position: (abs(index[position] - value), position))


def delays(library, cell):
    """(input, output, values) at the grid point nearest SLEW_NS and LOAD_PF.

    values is (rise, fall) for a combinational arc, and the six transitions
    (01, 10, 0z, z1, 1z, z0) where an input both enables and disables the output.
    """
    tables = libparse.templates(library)
    cell_group = library.one("cell", cell)
    arcs = {}
    for pin in cell_group.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise SpecifyError(f"{cell}/{pin.args[0]}: timing group without related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CHECKS:
                continue
            values = {}
            for table_kind in ("cell_rise", "cell_fall"):
                groups = timing.find(table_kind)
                if len(groups) != 1:
                    raise SpecifyError(f"{cell} {related} to {pin.args[0]}: {len(groups)} {table_kind} tables")
                table = libparse.Table(groups[0], tables)
                i = nearest(table.index_1, SLEW_NS)
                j = nearest(table.index_2, LOAD_PF)
                values[table_kind] = table.values[i][j]
            arcs.setdefault((related, pin.args[0]), {}).setdefault(kind, []).append(
                (timing.attributes.get("when"), (values["cell_rise"], values["cell_fall"])))

    # arcs of one pin told apart by their when become conditional paths
    found = []
    for (related, output), all_kinds in arcs.items():
        kinds = {}
        for kind, items in all_kinds.items():
            if len(items) == 1:
                kinds[kind] = items[0][1]
                continue
            conditions = [when for when, _ in items]
            if kind != "combinational" or None in conditions or len(set(conditions)) != len(conditions):
                raise SpecifyError(f"{cell} {related} to {output}: {len(items)} {kind} arcs not told apart "
                                   "by their when")
            found += [(related, output, values, when) for when, values in items]
        if not kinds:
            continue
        if set(kinds) == {"combinational"}:
            found.append((related, output, kinds["combinational"]))
        elif set(kinds) == {"rising_edge"}:
            latches = cell_group.find("latch")
            if len(latches) != 1 or "data_in" not in latches[0].attributes:
                raise SpecifyError(f"{cell} {related} to {output}: an opening edge needs one latch group")
            data = latches[0].attributes["data_in"]
            found.append((f"posedge {related}", f"({output} : {data})", kinds["rising_edge"]))
        elif set(kinds) == {"three_state_enable", "three_state_disable"}:
            enable_rise, enable_fall = kinds["three_state_enable"]
            disable_rise, disable_fall = kinds["three_state_disable"]
            found.append((related, output, (enable_rise, enable_fall, disable_rise,
                                            enable_rise, disable_fall, enable_fall)))
        else:
            raise SpecifyError(f"{cell} {related} to {output}: no specify form for {sorted(kinds)}")
    return found


def checks(library, cell):
    """Timing checks of a latch: ('setuphold', data, enable, setup, hold) and ('width', enable, width).

    Each takes the larger of its rise and fall constraint at the first grid point.
    """
    cell_group = library.one("cell", cell)
    found = {}
    for pin in cell_group.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type")
            if kind not in CHECKS:
                continue
            values = []
            for table_kind in ("rise_constraint", "fall_constraint"):
                for group in timing.find(table_kind):
                    rows = group.complex.get("values")
                    if not rows:
                        raise SpecifyError(f"{cell}/{pin.args[0]}: {kind} {table_kind} has no values")
                    values.append(libparse.numbers(rows[0][0])[0])
            if not values:
                raise SpecifyError(f"{cell}/{pin.args[0]}: {kind} has no constraint table")
            found[(kind, pin.args[0], timing.attributes.get("related_pin"))] = max(values)
    result = []
    for (kind, pin, related), value in sorted(found.items()):
        if kind == "setup_falling":
            hold = found.get(("hold_falling", pin, related))
            if hold is None:
                raise SpecifyError(f"{cell}/{pin}: setup without hold")
            result.append(("setuphold", pin, related, value, hold))
        elif kind == "min_pulse_width":
            result.append(("width", pin, value))
    return result


def condition(when):
    """A Liberty when of plain and negated pins as a Verilog condition."""
    terms = []
    for word in when.split("&"):
        word = word.strip()
        if not re.fullmatch(r"!?\w+", word):
            raise SpecifyError(f"when {when!r} is not a product of pins")
        terms.append(f"{word.lstrip('!')} == 1'b{0 if word.startswith('!') else 1}")
    return " && ".join(terms)


def specify_block(arcs, timing_checks=()):
    lines = [f"  {MARK}", "  specify"]
    for related, output, values, *when in arcs:
        path = f"({related} => {output}) = ({', '.join(f'{value:.4f}' for value in values)});"
        lines.append(f"    if ({condition(when[0])}) {path}" if when else f"    {path}")
    for check in timing_checks:
        if check[0] == "setuphold":
            _, data, enable, setup, hold = check
            lines.append(f"    $setuphold(negedge {enable}, {data}, {setup:.4f}, {hold:.4f});")
        else:
            _, enable, width = check
            lines.append(f"    $width(posedge {enable}, {width:.4f});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def rewrite(text, block):
    if len(re.findall(r"^\s*endmodule\b", text, re.M)) != 1:
        raise SpecifyError("model does not hold exactly one endmodule")
    if len(re.findall(r"^\s*specify\b", text, re.M)) > 1:
        raise SpecifyError("model holds more than one specify block")

    # an existing block is replaced with its marker, or without one
    pattern = re.compile(rf"^(?:  {re.escape(MARK)}\n)?\s*specify\n.*?^\s*endspecify\n", re.S | re.M)
    if pattern.search(text):
        return pattern.sub(lambda match: block, text, count=1)
    return text.replace("endmodule", "\n" + block + "endmodule", 1).replace(";\n\n\n", ";\n\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write specify delays from Liberty")
    parser.add_argument("--lib", default="build/lib/bf_slices_tt_1p20V_25C.lib")
    parser.add_argument("--models", default="cells")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path in Path(args.models).glob("*.v"):
        (out / path.name).write_text(path.read_text())
    try:
        library = libparse.read(args.lib)
        for cell_group in library.find("cell"):
            cell = cell_group.args[0]
            arcs = delays(library, cell)
            if not arcs:
                continue
            path = out / f"{cell}.v"
            if not path.is_file():
                raise SpecifyError(f"{Path(args.models) / path.name} not found")
            path.write_text(rewrite(path.read_text(), specify_block(arcs, checks(library, cell))))
            print(f"wrote specify delays of {cell}")
    except (SpecifyError, libparse.LibertyError) as error:
        sys.exit(f"specify delays not written: {error}")


if __name__ == "__main__":
    main()
