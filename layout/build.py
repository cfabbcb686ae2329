# ----------------------------------------------------------------------------
# build.py  draw every cell and write its GDS and LEF
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

import gdstk

from layout import lef
from tech import template as template_table

# cell name, generator module, variant argument
CELLS = {
    "bf_inv_1":   ("bf_inv_1", None),
    "bf_tap":     ("bf_tap", None),
    "bf_fill_1":  ("bf_fill", "bf_fill_1"),
    "bf_fill_2":  ("bf_fill", "bf_fill_2"),
    "bf_fill_4":  ("bf_fill", "bf_fill_4"),
    "bf_dlyasym": ("bf_dlyasym", None),
    "bf_tbuf":    ("bf_tbuf", None),
    "bf_buf_1":   ("bf_buf_1", None),
    "bf_nand2_1": ("bf_nand2_1", None),
    "bf_tiehi":   ("bf_tie", "bf_tiehi"),
    "bf_tielo":   ("bf_tie", "bf_tielo"),
    "bf_cfgbit":  ("bf_cfgbit", None),
    "bf_mux4":    ("bf_mux4", None),
    "bf_cfgbit2": ("bf_cfgbit2", None),
    "bf_tapstack": ("bf_tapstack", None),
}


def generator(name):
    module_name, variant = CELLS[name]
    module = importlib.import_module(f"layout.cells.{module_name}")
    draw = (lambda t: module.draw(t, variant)) if variant else module.draw
    return module, draw


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the bf cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(CELLS))
        return

    template = template_table.load()
    gds_dir, lef_dir = Path(args.gds), Path(args.lef)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    (lef_dir / f"{template.site_name}.lef").write_text(lef.site(template))

    for name in args.cells:
        if name not in CELLS:
            sys.exit(f"unknown cell {name}")
        module, draw = generator(name)
        drawing = draw(template)
        library = gdstk.Library("bf_slices", unit=1e-6, precision=1e-9)
        library.add(drawing.cell, *drawing.cell.dependencies(True))
        library.write_gds(gds_dir / f"{name}.gds")
        source = "layout/cells/" + module.__name__.rsplit(".", 1)[1] + ".py"
        ports = module.ports(name) if hasattr(module, "ports") else module.PORTS
        text = lef.macro(drawing, ports, module.CLASS, source)
        lef.check_cuts(drawing, text)
        if module.CLASS != "BLOCK":
            lef.check_sides(drawing)
        (lef_dir / f"{name}.lef").write_text(text)
        print(f"{name:12s} {drawing.width:6.2f} x {drawing.height:.2f} um")


if __name__ == "__main__":
    main()
