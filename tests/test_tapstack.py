# ----------------------------------------------------------------------------
# test_tapstack.py  tap-stack abutment block tests
# ----------------------------------------------------------------------------

from layout.cells import bf_tapstack


def test_committed_schematic_is_current(slice_template):
    text = bf_tapstack.schematic(slice_template, bf_tapstack.SCHEMATIC.parent)
    assert bf_tapstack.SCHEMATIC.read_text() == text, \
        "cells/bf_tapstack.spice is stale: run .venv/bin/python -m layout.cells.bf_tapstack"


def test_every_row_cell_has_taps_above_and_below_in_both_flips(slice_template):
    rows, _ = bf_tapstack.layout_rows(slice_template)
    flips = [flip for _, flip in bf_tapstack.ROWS]
    kinds = [kind for kind, _ in bf_tapstack.ROWS]
    seen = set()
    for index, kind in enumerate(kinds):
        if kind != "cells":
            continue
        assert kinds[index - 1] == kinds[index + 1] == "taps"
        cells = set(rows[index][0])
        assert cells >= set(bf_tapstack.CELL_ROW)
        seen.add(flips[index])
    assert seen == {"R0", "MX"}


def test_tap_rows_hold_only_taps_and_fill(slice_template):
    rows, _ = bf_tapstack.layout_rows(slice_template)
    for (cells, _), (kind, _) in zip(rows, bf_tapstack.ROWS):
        if kind == "taps":
            assert set(cells) <= {"bf_tap", "bf_fill_1"}
            assert cells.count("bf_tap") >= len(cells) - 1


def test_every_row_cell_of_the_library_is_in_the_stack():
    from block.check import row_cells
    assert set(row_cells()) <= set(bf_tapstack.CELL_ROW)
