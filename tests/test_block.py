# ----------------------------------------------------------------------------
# test_block.py  routed block netlist, tracks and merge tests
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from block import check

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
# kept as .txt, because the repository ignores *.def
PLACED = CASES / "block_placed_def.txt"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
TEMPLATE = check.load_template()


def variant(tmp_path, source, old, new, name=None):
    """A copy of a file with one piece of text replaced."""
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / (name or f"changed_{Path(source).name}")
    path.write_text(text.replace(old, new))
    return path


def placed_def(tmp_path, old="", new=""):
    """The placed case under a .def name, which the KLayout reader needs."""
    return variant(tmp_path, PLACED, old, new, "placed.def")


# --- row cells -------------------------------------------------------------------

def test_row_cells_of_the_library():
    cells = check.row_cells()
    assert "bf_cfgbit" in cells and "bf_tap" in cells and "bf_fill_4" in cells
    assert "bf_cfgbit2" not in cells and "bf_tapstack" not in cells


def test_row_false_takes_a_library_cell_out(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["bf_inv_1", "bf_big"]\n\n[[cell]]\nname = "bf_big"\nrow = false\n')
    assert check.row_cells(path) == ["bf_inv_1"]


@pytest.mark.parametrize("text", ["", "[library]\ncells = []\n", "[library]\ncells = 1\n", "[library\ncells = []\n"])
def test_config_without_cells_fails(tmp_path, text):
    path = tmp_path / "slices.toml"
    path.write_text(text)
    with pytest.raises(check.BlockError):
        check.row_cells(path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(check.BlockError, match="not found"):
        check.row_cells(tmp_path / "none.toml")


# --- netlist ---------------------------------------------------------------------
# Taps and fills are placed by the script (tapcell and filler_placement) and are
# counted from the DEF after routing, so the netlist need not hold them.

def test_committed_netlist_holds_every_row_cell():
    masters = check.netlist_instances(check.NETLIST.read_text())
    placed = check.script_cells(check.SCRIPT.read_text())
    assert placed == {"bf_tap", "bf_fill_1", "bf_fill_2", "bf_fill_4"}
    assert check.missing_from_netlist(check.row_cells(), masters, placed) == []
    assert masters["bf_cfgbit"] == 4 and masters["bf_tbuf"] == 8


def test_netlist_without_a_cell_fails():
    masters = check.netlist_instances((CASES / "block_no_tbuf.v").read_text())
    placed = check.script_cells(check.SCRIPT.read_text())
    problems = check.missing_from_netlist(check.row_cells(), masters, placed)
    assert problems == ["bf_tbuf is in no instance and not placed by the script"]


def test_fill_left_to_nobody_fails():
    masters = check.netlist_instances(check.NETLIST.read_text())
    placed = {"bf_tap", "bf_fill_2", "bf_fill_4"}
    problems = check.missing_from_netlist(check.row_cells(), masters, placed)
    assert problems == ["bf_fill_1 is in no instance and not placed by the script"]


def test_unknown_master_fails():
    text = check.NETLIST.read_text().replace("bf_buf_1   out3", "bf_nocell  out3")
    masters = check.netlist_instances(text)
    problems = check.missing_from_netlist(check.row_cells(), masters, check.script_cells(check.SCRIPT.read_text()))
    assert problems == ["bf_nocell is no row cell of the library"]


@pytest.mark.parametrize("text", [(CASES / "block_cut_off.v").read_text(),
                                  "module a (x); input x; endmodule\nmodule b (y); input y; endmodule\n",
                                  "module a (x); input x; bf_inv_1 (.A(x)); endmodule\n",
                                  "module a (x); input x; endmodule\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(check.BlockError):
        check.netlist_instances(text)


# --- tracks ----------------------------------------------------------------------

def test_script_tracks_follow_the_template():
    tracks = check.track_settings(check.SCRIPT.read_text())
    assert check.track_problems(tracks, TEMPLATE) == []
    assert tracks["Metal1"]["y_pitch"] == pytest.approx(0.42)
    assert tracks["Metal2"]["x_pitch"] == pytest.approx(0.48)


def tracks_line(layer, x_offset="0.24", x_pitch="0.48", y_offset="0.21", y_pitch="0.42"):
    return f"make_tracks {layer:9s} -x_offset {x_offset} -x_pitch {x_pitch} -y_offset {y_offset} -y_pitch {y_pitch}"


@pytest.mark.parametrize("layer, changes, expected", [
    # the stock script's swapped pitches
    ("Metal2", {"x_offset": "0.21", "x_pitch": "0.42", "y_offset": "0.24", "y_pitch": "0.48"},
     ["Metal2 y_pitch is 0.48, and the template needs 0.42", "Metal2 y_offset is 0.24, and the template needs 0.21",
      "Metal2 x_pitch is 0.42, and the template needs 0.48", "Metal2 x_offset is 0.21, and the template needs 0.24"]),
    # lines on the cell edges
    ("Metal3", {"y_offset": "0.0"}, ["Metal3 y_offset is 0, and the template needs 0.21"]),
    # one grid step off
    ("Metal5", {"y_pitch": "0.425"}, ["Metal5 y_pitch is 0.425, and the template needs 0.42"]),
    ("Metal4", {"x_offset": "0.245"}, ["Metal4 x_offset is 0.245, and the template needs 0.24"]),
])
def test_wrong_tracks_fail(tmp_path, layer, changes, expected):
    path = variant(tmp_path, check.SCRIPT, tracks_line(layer), tracks_line(layer, **changes))
    assert check.track_problems(check.track_settings(path.read_text()), TEMPLATE) == expected


def test_layer_without_tracks_fails(tmp_path):
    path = variant(tmp_path, check.SCRIPT, tracks_line("Metal1") + "\n", "")
    assert check.track_problems(check.track_settings(path.read_text()), TEMPLATE) == ["Metal1 has no tracks"]


@pytest.mark.parametrize("text", ["make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21\n",
                                  "make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch $p\n",
                                  "make_tracks -x_offset 0.24\n",
                                  "place_pins -hor_layers Metal3\n"])
def test_garbled_tracks_fail(text):
    with pytest.raises(check.BlockError):
        check.track_settings(text)


# --- placed block ----------------------------------------------------------------

def test_placed_case_holds_every_row_cell():
    components = check.def_components(PLACED.read_text())
    assert check.missing_from_block(check.row_cells(), components) == []


def test_placed_block_without_taps_fails(tmp_path):
    path = variant(tmp_path, PLACED, "COMPONENTS 13 ;\n    - tap0 bf_tap + PLACED ( 0 3780 ) N ;\n", "COMPONENTS 12 ;\n")
    components = check.def_components(path.read_text())
    assert check.missing_from_block(check.row_cells(), components) == ["bf_tap is not placed in the block"]


@pytest.mark.parametrize("old, new", [("END DESIGN", ""), ("COMPONENTS 13 ;", "COMPONENTS 14 ;"),
                                      ("END COMPONENTS", ""), ("- tap0 bf_tap", "tap0 bf_tap")])
def test_garbled_def_fails(tmp_path, old, new):
    path = variant(tmp_path, PLACED, old, new)
    with pytest.raises(check.BlockError):
        check.def_components(path.read_text())


# --- merge -----------------------------------------------------------------------
# merge.py needs KLayout's Python, so it runs as a command, on the cells of this
# build.

def merge(tmp_path, routed=None, lef=ROOT / "lef", gds=ROOT / "build" / "gds"):
    routed = routed or placed_def(tmp_path)
    out = tmp_path / "merged.gds"
    command = [KLAYOUT_PYTHON, str(ROOT / "block" / "merge.py"), "--def", str(routed), "--lef", str(lef),
               "--gds", str(gds), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120), out


def test_merge_of_every_row_cell(tmp_path):
    run, out = merge(tmp_path)
    assert run.returncode == 0, run.stderr
    assert out.is_file() and "13 cells" in run.stdout and "2 pins labelled" in run.stdout


def test_merge_without_a_cell_layout_fails(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    for path in (ROOT / "build" / "gds").glob("*.gds"):
        if path.name != "bf_tbuf.gds":
            (gds / path.name).write_bytes(path.read_bytes())
    run, out = merge(tmp_path, gds=gds)
    assert run.returncode != 0 and "layout of bf_tbuf" in run.stderr and not out.exists()


def test_merge_of_lef_geometry_fails(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        (lef / path.name).write_text(path.read_text())
    variant(tmp_path, ROOT / "lef" / "bf_inv_1.lef", "FOREIGN bf_inv_1 0 0 ;\n", "", "lef/bf_inv_1.lef")
    run, out = merge(tmp_path, lef=lef)
    assert run.returncode != 0 and "bf_inv_1 differs from its GDS" in run.stderr


def test_merge_of_an_unplaced_pin_fails(tmp_path):
    routed = placed_def(tmp_path, """    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -360 ) ( 100 360 )
        + PLACED ( 3120 360 ) N ;""", "    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;")
    run, out = merge(tmp_path, routed=routed)
    assert run.returncode != 0 and "pin y has no label" in run.stderr


def test_merge_of_a_cut_off_def_fails(tmp_path):
    routed = placed_def(tmp_path, "END DESIGN", "")
    run, out = merge(tmp_path, routed=routed)
    assert run.returncode != 0 and "not a whole DEF" in run.stderr
