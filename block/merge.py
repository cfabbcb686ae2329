# ----------------------------------------------------------------------------
# merge.py  routed DEF and cell layouts into the block's GDS
# ----------------------------------------------------------------------------
# Run with the KLayout Python: $PYTHON_EXE block/merge.py

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
SITE_LEF = "bf_site.lef"
LABEL_DATATYPE = 25


class MergeError(Exception):
    pass


# --- inputs ------------------------------------------------------------------

def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MergeError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise MergeError(f"PDK_ROOT {pdk_root} holds no {KIT} kit")
    return root


def existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise MergeError(f"{what} {path} not found")
    return path


def lef_files(kit, lef_dir):
    """Technology LEF, then the site, then every cell; KLayout resolves relative names against the DEF."""
    lef_dir = Path(lef_dir)
    cells = sorted(path for path in lef_dir.glob("*.lef") if path.name != SITE_LEF)
    if not cells:
        raise MergeError(f"no cell LEF in {lef_dir}")
    paths = [existing(kit / TECH_LEF, "technology LEF"), existing(lef_dir / SITE_LEF, "site LEF")]
    return [str(path) for path in paths + [path.resolve() for path in cells]]


def def_summary(text):
    """Design name, component masters and pin names of a DEF."""
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design or not re.search(r"^\s*END DESIGN", text, re.M):
        raise MergeError("not a whole DEF file")
    components = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    pins = re.search(r"^\s*PINS\s+\d+\s*;(.*?)^\s*END PINS", text, re.M | re.S)
    if not components or not pins:
        raise MergeError("the DEF lacks its COMPONENTS or PINS section")
    masters = set(re.findall(r"^\s*-\s+\S+\s+(\S+)", components.group(1), re.M))
    names = re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET", pins.group(1), re.M)
    if not masters or not names:
        raise MergeError("the DEF has no component or no pin")
    return design.group(1), masters, names


def cell_layouts(masters, gds_dir):
    """One layout a master, each from its own GDS of the same build."""
    layouts = {}
    for master in sorted(masters):
        path = existing(Path(gds_dir) / f"{master}.gds", f"layout of {master}")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(master):
            raise MergeError(f"{path} holds no cell {master}")
        layouts[master] = layout
    return layouts


# --- merge -------------------------------------------------------------------

def reader_options(kit, lefs, layouts):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(existing(kit / LAYER_MAP, "layer map"))
    config.read_lef_with_def = False
    config.lef_files = lefs
    config.macro_layouts = list(layouts.values())
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    return options


def merge(def_path, lef_dir, gds_dir):
    kit = kit_root()
    def_path = existing(def_path, "DEF")
    design, masters, pins = def_summary(def_path.read_text(errors="replace"))
    layouts = cell_layouts(masters, gds_dir)
    layout = db.Layout()
    layout.read(str(def_path), reader_options(kit, lef_files(kit, lef_dir), layouts))
    if not layout.has_cell(design):
        raise MergeError(f"the DEF reader made no cell {design}")
    return layout, design, layouts, pins


# --- checks ------------------------------------------------------------------

def region(layout, cell, info):
    index = layout.find_layer(info)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def changed_layers(block, source, name):
    """Layers on which the block's copy of a cell differs from its own GDS."""
    mine, theirs = block.cell(name), source.cell(name)
    infos = {(info.layer, info.datatype) for layout in (block, source) for info in layout.layer_infos()}
    changed = []
    for layer, datatype in sorted(infos):
        info = db.LayerInfo(layer, datatype)
        if not (region(block, mine, info) ^ region(source, theirs, info)).is_empty():
            changed.append(f"{layer}/{datatype}")
    return changed


def top_labels(layout, top):
    """Texts of the top cell on the pin-label datatype."""
    found = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in layout.cell(top).shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def problems(layout, design, layouts, pins):
    found = []
    for name, source in layouts.items():
        changed = changed_layers(layout, source, name)
        if changed:
            found.append(f"{name} differs from its GDS on {', '.join(changed)}")
    labels = top_labels(layout, design)
    found += [f"pin {pin} has no label in {design}" for pin in pins if pin not in labels]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the routed DEF with the cells' GDS")
    parser.add_argument("--def", dest="routed", default="build/block/slice_demo.def")
    parser.add_argument("--lef", default="lef", help="folder of the cell and site LEF")
    parser.add_argument("--gds", default="build/gds", help="folder of the cell GDS")
    parser.add_argument("--out", default="build/block/slice_demo.gds")
    args = parser.parse_args(argv)

    try:
        layout, design, layouts, pins = merge(args.routed, args.lef, args.gds)
    except MergeError as error:
        sys.exit(f"merge cannot run: {error}")
    found = problems(layout, design, layouts, pins)
    if found:
        sys.exit("merge failed:\n  " + "\n  ".join(found))

    # top cell and all below it
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(layout.cell(design).cell_index())
    layout.write(str(out), options)
    print(f"{out}: {design}, {len(layouts)} cells from {args.gds}, {len(pins)} pins labelled")


if __name__ == "__main__":
    main()
