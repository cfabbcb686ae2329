# ----------------------------------------------------------------------------
# bf_tapstack.py  every row cell between taps, in both flips
# ----------------------------------------------------------------------------

from pathlib import Path

import gdstk

from layout.cells import (bf_buf_1, bf_cfgbit, bf_dlyasym, bf_fill, bf_inv_1, bf_mux4, bf_nand2_1,
                          bf_tap, bf_tbuf, bf_tie)
from layout.primitives import Drawing, LayoutError
from tech import template as template_table

NAME = "bf_tapstack"
PORTS = {"VDD": "INOUT", "VSS": "INOUT"}
CLASS = "BLOCK"
SUPPLIES = ("VDD", "VSS")

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / f"{NAME}.spice"

# --- rows ----------------------------------------------------------------------
# Each cell of CELL_ROW stands between two taps. A tap row is tiled with taps, and
# a one-site fill takes an odd site at its right end.

CELL_ROW = ("bf_inv_1", "bf_buf_1", "bf_nand2_1", "bf_tbuf", "bf_dlyasym", "bf_tiehi",
            "bf_tielo", "bf_cfgbit", "bf_mux4", "bf_fill_1", "bf_fill_2", "bf_fill_4", "bf_tap")

ROWS = (
    ("taps",  "R0"),
    ("cells", "MX"),
    ("taps",  "R0"),
    ("taps",  "MX"),
    ("cells", "R0"),
    ("taps",  "MX"),
)

DRAW = {
    "bf_inv_1":   bf_inv_1.draw,
    "bf_buf_1":   bf_buf_1.draw,
    "bf_nand2_1": bf_nand2_1.draw,
    "bf_tbuf":    bf_tbuf.draw,
    "bf_dlyasym": bf_dlyasym.draw,
    "bf_tiehi":   lambda t: bf_tie.draw(t, "bf_tiehi"),
    "bf_tielo":   lambda t: bf_tie.draw(t, "bf_tielo"),
    "bf_cfgbit":  bf_cfgbit.draw,
    "bf_mux4":    bf_mux4.draw,
    "bf_fill_1":  lambda t: bf_fill.draw(t, "bf_fill_1"),
    "bf_fill_2":  lambda t: bf_fill.draw(t, "bf_fill_2"),
    "bf_fill_4":  lambda t: bf_fill.draw(t, "bf_fill_4"),
    "bf_tap":     bf_tap.draw,
}


def short_name(cell):
    return cell.removeprefix("bf_").removesuffix("_1")


def net_name(row, cell, net):
    return net if net in SUPPLIES else f"r{row}_{short_name(cell)}_{net}"


def layout_rows(template):
    """The cell names of each row, left to right, and the drawings that give their widths."""
    t = template
    drawings = {cell: DRAW[cell](t) for cell in dict.fromkeys((*CELL_ROW, "bf_tap", "bf_fill_1"))}
    tap_sites = round(drawings["bf_tap"].width / t.site_width)
    if round(drawings["bf_fill_1"].width / t.site_width) != 1:
        raise LayoutError(f"{NAME}: the tap rows need a one-site bf_fill_1")

    cell_row = ["bf_tap"]
    for cell in CELL_ROW:
        cell_row += [cell, "bf_tap"]
    sites = sum(round(drawings[cell].width / t.site_width) for cell in cell_row)
    taps, odd = divmod(sites, tap_sites)
    tap_row = ["bf_tap"] * taps + ["bf_fill_1"] * odd

    # signal nets are named by row and cell, so a cell with signal pins is placed once a row
    signal = {cell for cell, part in drawings.items() if any(net not in SUPPLIES for _, net, _ in part.metal)}
    repeated = sorted(cell for cell in signal if cell_row.count(cell) > 1)
    if repeated:
        raise LayoutError(f"{NAME}: {', '.join(repeated)} placed more than once in a row")

    rows = [(cell_row if kind == "cells" else tap_row, flip) for kind, flip in ROWS]
    return rows, drawings


# --- drawing -------------------------------------------------------------------

def placed(box, x, bottom, top, flip):
    x0, y0, x1, y1 = box
    if flip == "MX":
        y0, y1 = top - y1, top - y0
    else:
        y0, y1 = bottom + y0, bottom + y1
    return (round(x0 + x, 6), round(y0, 6), round(x1 + x, 6), round(y1, 6))


def draw(template):
    t = template
    rows, drawings = layout_rows(t)
    height = round(len(rows) * t.bit_pitch, 6)

    drawing = Drawing(NAME, t)

    widths = set()
    for index, (cells, flip) in enumerate(rows):
        bottom = round(index * t.bit_pitch, 6)
        top = round(bottom + t.bit_pitch, 6)
        x = 0.0
        for cell in cells:
            part = drawings[cell]
            origin = (x, top) if flip == "MX" else (x, bottom)
            drawing.cell.add(gdstk.Reference(part.cell, origin, x_reflection=flip == "MX"))
            for layer, net, box in part.metal:
                drawing.metal.append((layer, net_name(index, cell, net), placed(box, x, bottom, top, flip)))
            for layer, net, box in part.cuts:
                drawing.cuts.append((layer, net_name(index, cell, net), placed(box, x, bottom, top, flip)))
            x = round(x + part.width, 6)
        widths.add(x)
    if len(widths) != 1:
        raise LayoutError(f"{NAME}: rows of unequal width {sorted(widths)}")
    width = widths.pop()

    # supply pins on every rail; VSS takes the even row edges
    half = t.rail_width / 2
    for edge in range(len(rows) + 1):
        y = round(edge * t.bit_pitch, 6)
        drawing.pin("Metal1", "VSS" if edge % 2 == 0 else "VDD", (0, y - half, width, y + half))
    drawing.boundary(width, height)
    return drawing


# --- schematic -----------------------------------------------------------------

def subckt_pins(cell, folder):
    path = Path(folder) / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise LayoutError(f"{path} has no .subckt {cell}")


def schematic(template, folder):
    """The block netlist, one instance for each placed cell in ROWS order."""
    rows, _ = layout_rows(template)
    lines = [
        f"* Generated by layout/cells/{NAME}.py from its ROWS; run it again after a change",
        "* " + "-" * 76,
        f"* {NAME}.spice  every row cell between taps, in both flips",
        "* " + "-" * 76,
        "",
        f".subckt {NAME} {' '.join(PORTS)}",
    ]
    for index, (cells, flip) in enumerate(rows):
        lines.append(f"* row {index}, {flip}")
        for position, cell in enumerate(cells):
            nets = [net_name(index, cell, pin) for pin in subckt_pins(cell, folder)]
            lines.append(f"Xr{index}_{position} {' '.join(nets)} {cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def main():
    text = schematic(template_table.load(), SCHEMATIC.parent)
    SCHEMATIC.write_text(text)
    print(f"wrote {SCHEMATIC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
