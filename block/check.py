# ----------------------------------------------------------------------------
# check.py  routed block netlist, tracks and placed cells
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "slices.toml"
NETLIST = ROOT / "block" / "slice_demo.v"
SCRIPT = ROOT / "block" / "pnr.tcl"
TEMPLATE = ROOT / "tech" / "template.toml"

HORIZONTAL = ("Metal1", "Metal3", "Metal5")
VERTICAL = ("Metal2", "Metal4")
TRACK_OPTIONS = ("x_offset", "x_pitch", "y_offset", "y_pitch")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always",
            "initial", "parameter", "localparam", "supply0", "supply1", "specify", "endspecify"}
TOLERANCE = 1e-6


class BlockError(Exception):
    pass


# --- library -----------------------------------------------------------------

def row_cells(config=CONFIG):
    """Cells of [library] that no [[cell]] entry takes out of the rows."""
    path = Path(config)
    if not path.is_file():
        raise BlockError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    cells = table.get("library", {}).get("cells")
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise BlockError(f"{path} lists no [library] cells")
    off_rows = {entry.get("name") for entry in table.get("cell", []) if entry.get("row") is False}
    return [cell for cell in cells if cell not in off_rows]


# --- netlist -----------------------------------------------------------------

def netlist_instances(text):
    """Counter of master cells instantiated in one structural Verilog module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise BlockError("no complete module in the netlist")
    if len(modules) != 1:
        raise BlockError(f"the netlist holds {len(modules)} modules, and one is wanted")
    body = modules[0][1].split(";", 1)[1] if ";" in modules[0][1] else ""

    masters = Counter()
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        first = statement.split()[0]
        if first in KEYWORDS:
            continue
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise BlockError(f"unparsed statement {statement[:60]!r}")
        masters[match.group(1)] += 1
    if not masters:
        raise BlockError("the netlist instantiates no cell")
    return masters


# --- script ------------------------------------------------------------------

def script_cells(text):
    """Cells that the script places itself: tap, end cap and fill masters."""
    placed = set()
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        if re.match(r"\s*tapcell\b", line):
            placed |= set(re.findall(r"-(?:tapcell|endcap)_master\s+(\S+)", line))
        if re.match(r"\s*filler_placement\b", line):
            words = re.sub(r"-prefix\s+\S+|-verbose|[{}]", " ", line).split()[1:]
            placed |= set(words)
    return placed


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None


def track_settings(text):
    """{layer: {option: value}} from the make_tracks lines of the script."""
    tracks = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line.startswith("make_tracks"):
            continue
        words = line.split()
        if len(words) < 2 or words[1].startswith("-"):
            raise BlockError(f"make_tracks without a layer: {line!r}")
        layer, options = words[1], dict(zip(words[2::2], words[3::2]))
        if len(words[2:]) % 2 or set(options) != {f"-{name}" for name in TRACK_OPTIONS}:
            raise BlockError(f"make_tracks {layer} must set exactly {', '.join(TRACK_OPTIONS)}")
        if layer in tracks:
            raise BlockError(f"make_tracks {layer} is given twice")
        tracks[layer] = {name: number(options[f"-{name}"], f"make_tracks {layer}") for name in TRACK_OPTIONS}
    if not tracks:
        raise BlockError("the script makes no tracks")
    return tracks


def track_problems(tracks, template):
    """Horizontal and vertical lines half a pitch off the cell edges, on every routing layer."""
    problems = []
    wanted = {"y_pitch": template["track_pitch"], "y_offset": template["track_pitch"] / 2,
              "x_pitch": template["site_width"], "x_offset": template["site_width"] / 2}
    for layer in HORIZONTAL + VERTICAL:
        if layer not in tracks:
            problems.append(f"{layer} has no tracks")
            continue
        for option, value in wanted.items():
            found = tracks[layer][option]
            if abs(found - value) > TOLERANCE:
                problems.append(f"{layer} {option} is {found:g}, and the template needs {value:g}")
    return problems


def load_template(path=TEMPLATE):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} not found")
    with open(path, "rb") as handle:
        values = tomllib.load(handle)
    for key in ("track_pitch", "site_width"):
        if not isinstance(values.get(key), (int, float)):
            raise BlockError(f"{path} has no number {key}")
    return values


# --- placed block ------------------------------------------------------------

def def_components(text):
    """Counter of master cells in the COMPONENTS section of a DEF."""
    if not re.search(r"^\s*DESIGN\s+\S+\s*;", text, re.M) or not re.search(r"^\s*END DESIGN", text, re.M):
        raise BlockError("not a whole DEF file")
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError("the DEF has no COMPONENTS section")
    entries = [entry.split() for entry in section.group(2).split(";") if entry.strip()]
    if any(len(entry) < 3 or entry[0] != "-" for entry in entries):
        raise BlockError("unparsed COMPONENTS entry")
    if len(entries) != int(section.group(1)):
        raise BlockError(f"COMPONENTS announces {section.group(1)} entries and holds {len(entries)}")
    return Counter(entry[2] for entry in entries)


# --- judgements --------------------------------------------------------------

def missing_from_netlist(cells, masters, placed):
    """Row cells that neither the netlist nor the script places, and unknown masters."""
    problems = [f"{cell} is in no instance and not placed by the script"
                for cell in cells if cell not in masters and cell not in placed]
    problems += [f"{master} is no row cell of the library" for master in sorted(masters) if master not in cells]
    return problems


def missing_from_block(cells, components):
    problems = [f"{cell} is not placed in the block" for cell in cells if cell not in components]
    problems += [f"{master} is no row cell of the library" for master in sorted(components) if master not in cells]
    return problems


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} not found")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the routed block's netlist, tracks and placed cells")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--script", default=SCRIPT)
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--def", dest="placed", help="a placed block, checked instead of the netlist")
    args = parser.parse_args(argv)

    try:
        cells = row_cells(args.config)
        if args.placed:
            components = def_components(read(args.placed))
            problems = missing_from_block(cells, components)
            for master, count in sorted(components.items()):
                print(f"{master:12s} {count:4d}")
            print(f"{'total':12s} {sum(components.values()):4d}")
        else:
            script = read(args.script)
            problems = missing_from_netlist(cells, netlist_instances(read(args.netlist)), script_cells(script))
            problems += track_problems(track_settings(script), load_template(args.template))
    except BlockError as error:
        sys.exit(f"block check cannot run: {error}")
    if problems:
        sys.exit("block check failed:\n  " + "\n  ".join(problems))
    print("block check passed")


if __name__ == "__main__":
    main()
