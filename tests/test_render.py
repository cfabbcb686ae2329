# ----------------------------------------------------------------------------
# test_render.py  layout pictures and figures beside the kit
# ----------------------------------------------------------------------------

import struct
import subprocess
import sys
import zlib
from pathlib import Path

import gdstk
import numpy as np
import pytest

from layout import render

ROOT = Path(__file__).resolve().parents[1]

# the row's Metal2 tracks, x = 0.24 + 0.48 k
PITCH, OFFSET = 0.48, 0.24

# rule values the pin literals below were worked out from
RULES_USED = {"grid": 0.005, "V1.a": 0.19, "V1.c": 0.01, "V1.c1": 0.05}


def test_kit_holds_rule_values(kit_rules):
    assert {name: kit_rules[name] for name in RULES_USED} == RULES_USED


def add(cell, layers, name, x0, y0, x1, y1):
    layer, datatype = layers[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def label(cell, layers, name, text, x, y):
    layer, texttype = layers[name]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def small_cell(layers, name="bf_small", width=1.44, height=3.78):
    cell = gdstk.Cell(name)
    add(cell, layers, "prBoundary.boundary", 0, 0, width, height)
    return cell


# --- Activ share -------------------------------------------------------------------
# Cell 2.0 x 4.0 = 8.0 um2.
#   NMOS island    Activ 0.2..1.8 x 0.5..1.0 = 0.80, gate across it          counted
#   PMOS island    Activ 0.2..1.8 x 2.5..3.3 in NWell, pSD to x = 1.4,
#                  so 1.2 x 0.8 = 0.96 p+ with a butted 0.4 x 0.8 n+ tie    0.96 counted
#   substrate tie  Activ 0.2..1.8 x 0.05..0.25 under pSD, a gate across it   left out
#   stub           Activ 0.2..0.6 x 1.3..1.6, gate over its end only         left out
# Share (0.80 + 0.96) / 8.0 = 0.22, ties 0.32 + 0.32 = 0.64.

@pytest.fixture
def devices(kit_layers):
    cell = small_cell(kit_layers, width=2.0, height=4.0)
    rects = [
        ("Activ.drawing",   0.2, 0.5,  1.8, 1.0),
        ("GatPoly.drawing", 0.9, 0.3,  1.1, 1.2),
        ("NWell.drawing",  -0.2, 2.0,  2.2, 4.3),
        ("Activ.drawing",   0.2, 2.5,  1.8, 3.3),
        ("pSD.drawing",    -0.1, 2.0,  1.4, 3.6),
        ("GatPoly.drawing", 0.7, 2.3,  0.9, 3.5),
        ("Activ.drawing",   0.2, 0.05, 1.8, 0.25),
        ("pSD.drawing",     0.1, 0.0,  1.9, 0.3),
        ("GatPoly.drawing", 1.4, 0.0,  1.5, 0.3),
        ("Activ.drawing",   0.2, 1.3,  0.6, 1.6),
        ("GatPoly.drawing", 0.5, 1.2,  0.7, 1.7),
    ]
    for name, *box in rects:
        add(cell, kit_layers, name, *box)
    return cell


def test_activ_share_worked_figure(devices, kit_layers):
    area, share = render.activ_share(devices, kit_layers)
    assert area == pytest.approx(1.76, abs=1e-9)
    assert share == pytest.approx(0.22, abs=1e-9)


def test_ties_are_told_by_implant(devices, kit_layers):
    islands, ties = render.device_islands(devices, kit_layers)
    assert sum(tie.area() for tie in ties) == pytest.approx(0.64, abs=1e-9)
    assert sorted(round(island.area(), 6) for island in islands) == [0.8, 0.96]


def test_tie_strip_alone_has_no_share(kit_layers):
    cell = small_cell(kit_layers)
    add(cell, kit_layers, "NWell.drawing", -0.2, 2.0, 1.64, 4.1)
    add(cell, kit_layers, "Activ.drawing", 0.2, 3.5, 1.2, 3.7)
    add(cell, kit_layers, "GatPoly.drawing", 0.6, 3.4, 0.8, 3.8)
    assert render.activ_share(cell, kit_layers) == (0, 0)


def test_missing_boundary_fails(kit_layers):
    cell = gdstk.Cell("bf_open")
    add(cell, kit_layers, "Activ.drawing", 0.2, 0.5, 1.8, 1.0)
    with pytest.raises(render.RenderError, match="0 prBoundary shapes"):
        render.activ_share(cell, kit_layers)


# --- pin access --------------------------------------------------------------------
# A landing is 0.19 + 2 x 0.01 = 0.21 by 0.19 + 2 x 0.05 = 0.29, either way round.
# On the track at 0.24 it spans x 0.135..0.345, or 0.095..0.385 turned.

def pin_cell(layers, rects, text="A"):
    cell = small_cell(layers)
    for x0, y0, x1, y1 in rects:
        add(cell, layers, "Metal1.pin", x0, y0, x1, y1)
        label(cell, layers, "Metal1.text", text, (x0 + x1) / 2, (y0 + y1) / 2)
    return cell


@pytest.mark.parametrize("rects, count", [
    ([(0.135, 1.000, 0.345, 1.290)], 1),
    ([(0.135, 1.000, 0.340, 1.290)], 0),
    ([(0.140, 1.000, 0.345, 1.290)], 0),
    ([(0.135, 1.000, 0.345, 1.285)], 0),
    ([(0.095, 1.000, 0.385, 1.210)], 1),
    ([(0.095, 1.000, 0.385, 1.205)], 0),
    ([(0.135, 1.000, 0.825, 1.290)], 2),
    ([(0.135, 1.000, 0.820, 1.290)], 1),
    ([(0.135, 1.002, 0.345, 1.292)], 0),
    ([(0.135, 1.002, 0.345, 1.297)], 1),
    ([(0.135, 1.000, 0.345, 1.150), (0.135, 1.150, 0.345, 1.290)], 1),
    ([(0.135, 1.000, 0.345, 1.150), (0.135, 1.155, 0.345, 1.290)], 0),
])
def test_pin_access_count(kit_layers, kit_rules, rects, count):
    cell = pin_cell(kit_layers, rects)
    assert render.pin_access(cell, kit_layers, kit_rules, PITCH, OFFSET) == {"A": count}


def test_landing_needs_the_whole_strip(kit_layers, kit_rules):
    # an L whose foot is wide enough only below the height of a landing
    cell = pin_cell(kit_layers, [(0.135, 1.000, 0.345, 1.200), (0.135, 1.000, 0.200, 1.500)])
    assert render.pin_access(cell, kit_layers, kit_rules, PITCH, OFFSET) == {"A": 0}


def test_tracks_from_both_offsets():
    box = (0.0, 0.0, 1.44, 3.78)
    assert render.tracks(box, PITCH, OFFSET) == pytest.approx([0.24, 0.72, 1.2])
    assert render.tracks(box, PITCH, 0.0) == pytest.approx([0.0, 0.48, 0.96, 1.44])


def test_power_and_upper_metal_pins(kit_layers, kit_rules):
    cell = pin_cell(kit_layers, [(0.135, 1.0, 0.345, 1.29)])
    add(cell, kit_layers, "Metal1.pin", 0, -0.24, 1.44, 0.24)
    label(cell, kit_layers, "Metal1.text", "VSS", 0.72, 0)
    add(cell, kit_layers, "Metal2.pin", 0.62, 0.1, 0.82, 3.6)
    label(cell, kit_layers, "Metal2.text", "BL", 0.72, 2.0)
    label(cell, kit_layers, "Metal1.text", "n1", 1.0, 2.0)
    assert render.pin_access(cell, kit_layers, kit_rules, PITCH, OFFSET) == {"A": 1, "BL": "Metal2"}


def test_pin_without_label_fails(kit_layers, kit_rules):
    cell = pin_cell(kit_layers, [(0.135, 1.0, 0.345, 1.29)])
    add(cell, kit_layers, "Metal1.pin", 0.9, 1.0, 1.1, 2.0)
    with pytest.raises(render.RenderError, match="has no label"):
        render.pin_access(cell, kit_layers, kit_rules, PITCH, OFFSET)


def test_pin_with_two_labels_fails(kit_layers, kit_rules):
    cell = pin_cell(kit_layers, [(0.135, 1.0, 0.345, 1.29)])
    label(cell, kit_layers, "Metal1.text", "B", 0.2, 1.1)
    with pytest.raises(render.RenderError, match="labels A, B"):
        render.pin_access(cell, kit_layers, kit_rules, PITCH, OFFSET)


def test_metal2_tracks_from_the_kit():
    assert render.metal2_tracks() == (0.48, 0.0)


def test_tech_lef_without_offset_fails(fake_pdk, tmp_path):
    fake_pdk("ihp-sg13g2", {render.TECH_LEF: "LAYER Metal2\n  PITCH 0.48 ;\nEND Metal2\n"})
    with pytest.raises(render.RenderError, match="no Metal2 OFFSET"):
        render.metal2_tracks(str(tmp_path))


# --- the kit's own inverter ---------------------------------------------------------
# sg13g2_inv_1: islands 0.81 x 0.74 and 0.81 x 1.12 = 1.5066 um2 over 1.44 x 3.78,
# with its rail ties cut away. Pins A (x 0.31..0.625) and Y (x 0.855..1.085) take a
# landing on the tracks at 0.48 and 0.96, and none at 0.24, 0.72 or 1.20.

def test_kit_inverter_figures(kit_layers, kit_rules):
    library = render.read_library(render.kit_root() / render.KIT_GDS)
    cell = render.find_cell(library, "sg13g2_inv_1", "kit")
    figures = render.measure(cell, kit_layers, kit_rules, render.track_grids(PITCH, 0.0))
    assert figures["size"] == pytest.approx((1.44, 3.78))
    assert figures["share"] == pytest.approx(1.5066 / (1.44 * 3.78), abs=1e-9)
    assert figures["access"] == [{"A": 0, "Y": 0}, {"A": 1, "Y": 1}]


# --- PNG -------------------------------------------------------------------------

def chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    found, position = [], 8
    while position < len(data):
        length, = struct.unpack(">I", data[position:position + 4])
        body = data[position + 4:position + 8 + length]
        crc, = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        assert zlib.crc32(body) == crc
        found.append((body[:4], body[4:]))
        position += 12 + length
    return found


def decode(data):
    found = chunks(data)
    columns, rows, depth, kind = struct.unpack(">IIBB", found[0][1][:10])
    raw = zlib.decompress(b"".join(body for kind_of, body in found if kind_of == b"IDAT"))
    width = columns if kind == 3 else columns * 3
    lines = np.frombuffer(raw, dtype=np.uint8).reshape(rows, width + 1)
    assert not lines[:, 0].any()
    if kind == 3:
        palette = np.frombuffer(dict(found)[b"PLTE"], dtype=np.uint8).reshape(-1, 3)
        return palette[lines[:, 1:]]
    return lines[:, 1:].reshape(rows, columns, 3)


def test_png_with_palette_round_trip():
    pixels = np.zeros((3, 4, 3), dtype=np.uint8)
    pixels[1, 2] = (200, 10, 30)
    data = render.png(pixels)
    assert dict(chunks(data))[b"IHDR"][9] == 3
    assert np.array_equal(decode(data), pixels)


def test_png_above_256_colours_round_trip():
    pixels = np.zeros((1, 300, 3), dtype=np.uint8)
    pixels[0, :, 0] = np.arange(300) % 256
    pixels[0, :, 1] = np.arange(300) // 256
    data = render.png(pixels)
    assert dict(chunks(data))[b"IHDR"][9] == 2
    assert np.array_equal(decode(data), pixels)


# --- command line and refused inputs ---------------------------------------------

@pytest.fixture
def case(tmp_path, kit_layers):
    """A bf cell and a kit cell of its own, each with one transistor and one pin."""
    def write(cell, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(path)

    for name, path in (("bf_inv_1", tmp_path / "gds" / "bf_inv_1.gds"),
                       ("sg13g2_inv_1", tmp_path / "kit.gds")):
        path.parent.mkdir(exist_ok=True)
        cell = pin_cell(kit_layers, [(0.135, 1.0, 0.345, 1.29)])
        cell.name = name
        add(cell, kit_layers, "Activ.drawing", 0.2, 0.5, 1.2, 1.0)
        add(cell, kit_layers, "GatPoly.drawing", 0.6, 0.3, 0.8, 1.2)
        write(cell, path)
    (tmp_path / "cells.toml").write_text('[bf_inv_1]\nkit = "sg13g2_inv_1"\n')
    return {"gds": tmp_path / "gds", "kit_gds": tmp_path / "kit.gds",
            "cells": tmp_path / "cells.toml", "pictures": tmp_path / "pictures",
            "output": tmp_path / "layout_comparison.rst"}


@pytest.fixture
def settings(kit_layers, kit_rules):
    return kit_layers, kit_rules, render.track_grids(PITCH, 0.0)


def run(paths):
    arguments = [sys.executable, "-m", "layout.render"]
    for key, value in paths.items():
        arguments += ["--" + key.replace("_", "-"), str(value)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def test_command_writes_picture_and_document(case):
    result = run(case)
    assert result.returncode == 0, result.stderr
    data = (case["pictures"] / "bf_inv_1.png").read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert (b"tEXt", b"Comment\x00Generated by layout/render.py from the built GDS") in chunks(data)
    assert decode(data).shape[2] == 3

    text = case["output"].read_text()
    assert text.startswith(".. Generated by layout/render.py")
    assert ".. image:: pictures/bf_inv_1.png" in text
    # 1.0 x 0.5 island over 1.44 x 3.78
    assert "   * - bf_inv_1\n     - 1.44 x 3.78\n     - 5.4432\n     - 9.2 %\n     - A 1\n" in text


def test_missing_gds_fails(case, settings):
    (case["gds"] / "bf_inv_1.gds").unlink()
    with pytest.raises(render.RenderError, match="bf_inv_1.gds not found"):
        render.compare(case, *settings)


def test_missing_kit_cell_fails(case, settings):
    case["cells"].write_text('[bf_inv_1]\nkit = "nokit"\n')
    with pytest.raises(render.RenderError, match="no cell nokit"):
        render.compare(case, *settings)


def test_garbled_gds_fails(case, settings):
    (case["gds"] / "bf_inv_1.gds").write_bytes(b"not a stream file")
    with pytest.raises(render.RenderError, match="unreadable GDS"):
        render.compare(case, *settings)


def test_bf_cell_missing_from_its_gds_fails(case, settings):
    case["cells"].write_text('[bf_inv_1]\nkit = "sg13g2_inv_1"\n[bf_buf_1]\nkit = "sg13g2_inv_1"\n')
    (case["gds"] / "bf_buf_1.gds").write_bytes((case["gds"] / "bf_inv_1.gds").read_bytes())
    with pytest.raises(render.RenderError, match="no cell bf_buf_1"):
        render.compare(case, *settings)


def test_cell_without_kit_is_drawn_alone(case):
    case["cells"].write_text('[bf_inv_1]\nkind = "tap"\n')
    result = run(case)
    assert result.returncode == 0, result.stderr
    assert (case["pictures"] / "bf_inv_1.png").is_file()
    text = case["output"].read_text()
    assert "bf_inv_1 has no counterpart in the kit" in " ".join(text.split())


@pytest.mark.parametrize("table, message", [
    (None,                            "not found"),
    ('[bf_inv_1]\nkit = 3\n',         "not a cell name"),
    ('[bf_inv_1]\nkit = "sg13g2_inv', "cells.toml"),
    ('[other]\nkit = "sg13g2_inv_1"\n', "no bf cells"),
])
def test_bad_cell_table_fails(case, settings, table, message):
    if table is None:
        case["cells"].unlink()
    else:
        case["cells"].write_text(table)
    with pytest.raises(render.RenderError, match=message):
        render.compare(case, *settings)


@pytest.mark.parametrize("change", ["missing gds", "missing kit cell", "missing kit gds"])
def test_command_fails_and_writes_nothing(case, change):
    if change == "missing gds":
        (case["gds"] / "bf_inv_1.gds").unlink()
    elif change == "missing kit cell":
        case["cells"].write_text('[bf_inv_1]\nkit = "nokit"\n')
    else:
        case["kit_gds"] = case["kit_gds"].with_name("nokit.gds")
    result = run(case)
    assert result.returncode != 0
    assert result.stderr.startswith("render: ")
    assert not case["output"].exists()
    assert not case["pictures"].exists()
