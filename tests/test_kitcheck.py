# ----------------------------------------------------------------------------
# test_kitcheck.py  delay and capacitance limits against the kit
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
BF_LIB = CASES / "kitcheck_bf.lib"
KIT_LIB = CASES / "kitcheck_kit.lib"
CELLS = CASES / "kitcheck_cells.toml"
PENDING = CASES / "kitcheck_pending"

# inverter fall row of the kit case, 40.0 ps at the common point
KIT_FALL = '"0.035, 0.045", "9.000, 9.000"'


def case_paths(tmp_path, **changes):
    paths = {"tt_lib":     BF_LIB,
             "ss_lib":     BF_LIB,
             "kit_tt_lib": KIT_LIB,
             "kit_ss_lib": KIT_LIB,
             "lef":        CASES / "kitcheck_bf.lef",
             "kit_lef":    CASES / "kitcheck_kit.lef",
             "cells":      CELLS,
             "output":     tmp_path / "kit_comparison.rst",
             "pending":    PENDING}
    paths.update(changes)
    return paths


def variant(tmp_path, source, old, new, name=None):
    """A copy of a case file with one piece of text replaced."""
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / (name or f"changed_{source.name}")
    path.write_text(text.replace(old, new))
    return path


def kit_fall(tmp_path, row):
    return variant(tmp_path, KIT_LIB, KIT_FALL, f'"{row}", "9.000, 9.000"')


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text(PENDING.read_text() + "".join(f"{row}\n" for row in rows))
    return path


def figures(paths):
    return {(row["cell"], row["what"]): row for row in compare.judge(compare.compare(paths))}


def checked(paths, capsys):
    code = compare.check(paths)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# --- figures at the common point ----------------------------------------------------
# Worked out on paper: the bf figure is the mean of its four table values, the
# kit figure the mean of its first row.

@pytest.mark.parametrize("cell, what, value, kit_value, limit", [
    ("bf_inv_1",   "A-Y/cell_rise/tt",   50.0,  50.0, 1.15),
    ("bf_inv_1",   "A-Y/cell_fall/ss",   40.0,  40.0, 1.15),
    ("bf_inv_1",   "A/capacitance/tt",    3.0,   3.0, 1.15),
    ("bf_dlyasym", "A-Z/cell_rise/tt",  300.0, 400.0, 0.80),
    ("bf_dlyasym", "A-Z/cell_fall/ss",  100.0, 400.0, 1.15),
    ("bf_dlyasym", "A/capacitance/ss",    1.6,   1.5, 1.15),
    ("bf_tbuf",    "A/capacitance/tt",    2.7,   2.6, 1.15),
])
def test_figures_of_the_case(tmp_path, cell, what, value, kit_value, limit):
    row = figures(case_paths(tmp_path))[(cell, what)]
    assert row["value"] == pytest.approx(value, rel=1e-9)
    assert row["kit_value"] == pytest.approx(kit_value, rel=1e-9)
    assert row["ratio"] == pytest.approx(value / kit_value, rel=1e-9)
    assert row["limit"] == limit
    assert row["ok"]


def test_every_figure_of_the_case_is_judged(tmp_path):
    found = figures(case_paths(tmp_path))
    assert len(found) == 14
    assert not [key for key in found if key[0] == "bf_tbuf" and "OE" in key[1]]
    assert not [key for key in found if key[0] == "bf_tbuf" and "-" in key[1]]


def test_tbuf_capacitance_judged_with_arcs_left_out(tmp_path):
    result = compare.compare(case_paths(tmp_path))
    assert [item[:2] for item in result["judged_alone"]] == [("bf_tbuf", "A")]
    assert [item[:2] for item in result["unjudged"]] == [("bf_tbuf", "OE")]
    assert ("bf_tbuf", "A") in {item[:2] for item in result["left_out"]}


# --- limits, just past and just inside ----------------------------------------------
# kit fall 34.8 ps gives 40 / 34.8 = 1.1494, 34.7 ps gives 1.1527

@pytest.mark.parametrize("row, ok", [
    ("0.0348, 0.0348", True),
    ("0.0347, 0.0347", False),
])
def test_delay_limit_edge(tmp_path, row, ok):
    paths = case_paths(tmp_path, kit_ss_lib=kit_fall(tmp_path, row))
    found = figures(paths)
    assert found[("bf_inv_1", "A-Y/cell_fall/ss")]["ok"] is ok
    assert found[("bf_inv_1", "A-Y/cell_fall/tt")]["ok"]


# bf 3.449 fF over kit 3.0 fF is 1.1497, 3.451 fF is 1.1503
@pytest.mark.parametrize("value, ok", [("0.003449", True), ("0.003451", False)])
def test_capacitance_limit_edge(tmp_path, value, ok):
    lib = variant(tmp_path, BF_LIB, "capacitance : 0.0030;", f"capacitance : {value};")
    found = figures(case_paths(tmp_path, tt_lib=lib))
    assert found[("bf_inv_1", "A/capacitance/tt")]["ok"] is ok
    assert found[("bf_inv_1", "A/capacitance/ss")]["ok"]


# bf_dlyasym rise is 0.75 of the kit
@pytest.mark.parametrize("limit, ok", [("0.751", True), ("0.749", False)])
def test_cell_limit_edge(tmp_path, limit, ok):
    cells = variant(tmp_path, CELLS, "limit  = 0.80", f"limit  = {limit}")
    row = figures(case_paths(tmp_path, cells=cells))[("bf_dlyasym", "A-Z/cell_rise/tt")]
    assert row["limit"] == float(limit)
    assert row["ok"] is ok


def test_cell_limit_replaces_only_its_figure(tmp_path):
    cells = variant(tmp_path, CELLS, "limit  = 0.80", "limit  = 0.20")
    found = figures(case_paths(tmp_path, cells=cells))
    assert not found[("bf_dlyasym", "A-Z/cell_rise/tt")]["ok"]
    assert found[("bf_dlyasym", "A-Z/cell_fall/tt")]["limit"] == compare.DELAY_LIMIT
    assert found[("bf_dlyasym", "A-Z/cell_fall/tt")]["ok"]


# --- unequal figures in both orders -------------------------------------------------
# A ratio taken the wrong way round turns 0.667 into 1.5 and 0.833 into 1.2.

@pytest.mark.parametrize("row, ratio, ok", [
    ("0.030, 0.030", 40 / 30, False),
    ("0.060, 0.060", 40 / 60, True),
])
def test_delay_in_both_orders(tmp_path, row, ratio, ok):
    paths = case_paths(tmp_path, kit_tt_lib=kit_fall(tmp_path, row))
    found = figures(paths)[("bf_inv_1", "A-Y/cell_fall/tt")]
    assert found["ratio"] == pytest.approx(ratio, rel=1e-9)
    assert found["ok"] is ok


@pytest.mark.parametrize("value, ratio, ok", [
    ("0.0024", 3.0 / 2.4, False),
    ("0.0036", 3.0 / 3.6, True),
])
def test_capacitance_in_both_orders(tmp_path, value, ratio, ok):
    kit = variant(tmp_path, KIT_LIB, "capacitance : 0.0030;", f"capacitance : {value};")
    found = figures(case_paths(tmp_path, kit_tt_lib=kit))[("bf_inv_1", "A/capacitance/tt")]
    assert found["ratio"] == pytest.approx(ratio, rel=1e-9)
    assert found["ok"] is ok


# --- pending list -------------------------------------------------------------------

def test_clean_case_passes(tmp_path, capsys):
    code, out, _ = checked(case_paths(tmp_path), capsys)
    assert code == 0
    assert out.count(" pass\n") == 14
    assert out.splitlines()[-1].startswith("14 figures judged, 14 passed, 0 failed")


def test_unlisted_miss_fails(tmp_path, capsys):
    paths = case_paths(tmp_path, kit_ss_lib=kit_fall(tmp_path, "0.030, 0.030"))
    code, out, _ = checked(paths, capsys)
    assert code == 1
    assert re.search(r"^bf_inv_1 +A-Y/cell_fall/ss .* 1\.333 +1\.15  FAIL$", out, re.M)


def test_listed_miss_passes(tmp_path, capsys):
    rows = pending(tmp_path, "project:kit:bf_inv_1/A-Y/cell_fall/ss  inverter fall over the kit")
    paths = case_paths(tmp_path, kit_ss_lib=kit_fall(tmp_path, "0.030, 0.030"), pending=rows)
    code, out, _ = checked(paths, capsys)
    assert code == 0
    assert "A-Y/cell_fall/ss" in out and "FAIL listed" in out
    assert "1 failed, 1 of them listed" in out


def test_row_of_the_other_corner_does_not_cover(tmp_path, capsys):
    rows = pending(tmp_path, "project:kit:bf_inv_1/A-Y/cell_fall/tt  inverter fall over the kit")
    paths = case_paths(tmp_path, kit_ss_lib=kit_fall(tmp_path, "0.030, 0.030"), pending=rows)
    code, out, _ = checked(paths, capsys)
    assert code == 1
    assert "project:kit:bf_inv_1/A-Y/cell_fall/tt lists no failing figure" in out


def test_stale_row_fails(tmp_path, capsys):
    rows = pending(tmp_path, "project:kit:bf_inv_1/A/capacitance/tt  input over the kit")
    code, out, _ = checked(case_paths(tmp_path, pending=rows), capsys)
    assert code == 1
    assert "pending row project:kit:bf_inv_1/A/capacitance/tt lists no failing figure" in out
    assert out.splitlines()[-1].endswith("1 stale rows")


def test_sort_rows():
    rows = [{"cell": "bf_a", "what": "A/capacitance/tt", "ok": False},
            {"cell": "bf_b", "what": "A/capacitance/tt", "ok": False},
            {"cell": "bf_c", "what": "A/capacitance/tt", "ok": True}]
    listed = {"bf_b/A/capacitance/tt": "listed", "bf_c/A/capacitance/tt": "passes"}
    unlisted, covered, stale = compare.sort_rows(rows, listed)
    assert [row["cell"] for row in unlisted] == ["bf_a"]
    assert [row["cell"] for row in covered] == ["bf_b"]
    assert stale == ["bf_c/A/capacitance/tt"]


@pytest.mark.parametrize("rows, message", [
    (["project:kit:bf_inv_1/A/capacitance/tt"], "has no reason"),
    (["project:kit:bf_inv_1/A/capacitance/tt  one", "project:kit:bf_inv_1/A/capacitance/tt  two"],
     "stands twice"),
])
def test_garbled_pending_list_fails(tmp_path, capsys, rows, message):
    code, _, err = checked(case_paths(tmp_path, pending=pending(tmp_path, *rows)), capsys)
    assert code == 1
    assert message in err


def test_missing_pending_list_fails(tmp_path, capsys):
    code, _, err = checked(case_paths(tmp_path, pending=tmp_path / "absent"), capsys)
    assert code == 1
    assert "not found" in err


# --- refused inputs -----------------------------------------------------------------

def refused(paths, capsys, message):
    code, out, err = checked(paths, capsys)
    assert code == 1
    assert message in err
    assert "figures judged" not in out


def test_missing_kit_cell_fails(tmp_path, capsys):
    kit = variant(tmp_path, KIT_LIB, "cell (sg13g2_inv_1)", "cell (nokit_inv_1)")
    refused(case_paths(tmp_path, kit_ss_lib=kit), capsys, "cell sg13g2_inv_1 not found")


def test_missing_bf_liberty_fails(tmp_path, capsys):
    refused(case_paths(tmp_path, tt_lib=tmp_path / "absent.lib"), capsys, "not found")


@pytest.mark.parametrize("key", ["ss_lib", "kit_tt_lib"])
def test_garbled_liberty_fails(tmp_path, capsys, key):
    refused(case_paths(tmp_path, **{key: CASES / "compare_garbled.lib"}), capsys,
            "compare_garbled.lib")


def test_missing_kit_pin_fails(tmp_path, capsys):
    pin = 'pin (A) {\n      direction : "input";\n      capacitance : 0.0026;'
    kit = variant(tmp_path, KIT_LIB, pin, pin.replace("(A)", "(Q)"))
    refused(case_paths(tmp_path, kit_tt_lib=kit), capsys, "pin A of sg13g2_ebufn_2 not found")


def test_pin_that_is_not_judged_is_not_read(tmp_path, capsys):
    kit = variant(tmp_path, KIT_LIB, "pin (TE_B)", "pin (Q)")
    assert checked(case_paths(tmp_path, kit_tt_lib=kit), capsys)[0] == 0


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.0016;", "capacitance : 0;",    "has capacitance '0'"),
    ("capacitance : 0.0016;", "capacitance : -1e-3;", "has capacitance '-1e-3'"),
    ("capacitance : 0.0016;", "",                    "has capacitance None"),
])
def test_bad_capacitance_fails(tmp_path, old, new, message):
    lib = variant(tmp_path, BF_LIB, old, new)
    with pytest.raises(compare.CompareError, match=re.escape(message)):
        compare.compare(case_paths(tmp_path, ss_lib=lib))


def test_missing_macro_fails(tmp_path):
    lef = variant(tmp_path, CASES / "kitcheck_kit.lef", "MACRO sg13g2_ebufn_2",
                  "MACRO nokit_ebufn_2")
    lef.write_text(lef.read_text().replace("END sg13g2_ebufn_2", "END nokit_ebufn_2"))
    with pytest.raises(compare.CompareError, match="no MACRO sg13g2_ebufn_2"):
        compare.compare(case_paths(tmp_path, kit_lef=lef))


def test_nothing_judged_fails(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_text('[bf_fill_1]\nkind = "fill"\nkit  = "sg13g2_fill_1"\n')
    code, _, err = checked(case_paths(tmp_path, cells=cells), capsys)
    assert code == 1
    assert "no figure was judged" in err


# --- limits of a cell's own ---------------------------------------------------------

REASON = '"The rise is the purpose of the cell."'
TWICE = ('figure = "capacitance"\nlimit  = 2.0\nreason = "x"\n\n[[bf_dlyasym.kit_limit]]\n'
         'figure = "capacitance"')


@pytest.mark.parametrize("old, new, message", [
    (f"reason = {REASON}\n",  "",                             "has no reason"),
    (REASON,                  '"  "',                         "has no reason"),
    ('figure = "cell_rise"',  'figure = "delay"',             "is not one of"),
    ("limit  = 0.80",         'limit  = "0.80"',              "not a positive number"),
    ("limit  = 0.80",         "limit  = 0.0",                 "not a positive number"),
    ("limit  = 0.80",         "limit  = 0.80\nlimt   = 0.9",  "unknown keys"),
    ('figure = "cell_rise"',  TWICE,                          "stated twice"),
])
def test_bad_cell_limit_is_refused(tmp_path, old, new, message):
    cells = variant(tmp_path, CELLS, old, new)
    with pytest.raises(compare.CompareError, match=message):
        compare.compare(case_paths(tmp_path, cells=cells))


def test_limit_on_a_cell_without_figures_is_refused(tmp_path):
    cells = variant(tmp_path, CELLS, 'kit      = "sg13g2_fill_1"\n',
                    'kit      = "sg13g2_fill_1"\n\n[[bf_fill_1.kit_limit]]\n'
                    'figure = "capacitance"\nlimit  = 2.0\nreason = "no input"\n')
    with pytest.raises(compare.CompareError, match="applies to no judged figure"):
        compare.judge(compare.compare(case_paths(tmp_path, cells=cells)))


def test_limit_on_a_cell_without_kit_is_refused(tmp_path):
    cells = variant(tmp_path, CELLS, 'kind     = "tap"\n',
                    'kind     = "tap"\n\n[[bf_tap.kit_limit]]\n'
                    'figure = "capacitance"\nlimit  = 2.0\nreason = "no input"\n')
    with pytest.raises(compare.CompareError, match="no kit cell"):
        compare.compare(case_paths(tmp_path, cells=cells))


def test_left_out_arc_without_reason_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "LEFT_OUT", {("bf_tbuf", "A"): compare.LEFT_OUT[("bf_tbuf", "A")]})
    with pytest.raises(compare.CompareError, match="pin OE is left out without a reason"):
        compare.compare(case_paths(tmp_path))


def test_unjudged_pin_without_reason_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "CAPACITANCE_LEFT_OUT", {})
    with pytest.raises(compare.CompareError, match="capacitance of pin OE is left out"):
        compare.compare(case_paths(tmp_path))


def test_capacitance_of_left_out_pin_needs_a_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "CAPACITANCE_ONLY", {})
    with pytest.raises(compare.CompareError, match="no reason says why"):
        compare.compare(case_paths(tmp_path))


def test_committed_limits_have_reasons():
    limits = compare.read_limits(compare.read_cells(compare.DEFAULTS["cells"]))
    assert set(limits) == {("bf_dlyasym", "cell_rise"), ("bf_dlyasym", "cell_fall")}
    assert all(len(reason) > 40 for _, reason in limits.values())


# --- one ratio worked out from the raw tables ---------------------------------------
# bf_inv_1 A to Y cell_fall at tt, read from the text of the committed Liberty and
# of the kit's, interpolated here without the project's parser.

def raw_table(path, cell, kind):
    text = Path(path).read_text()
    block = text[text.index(f"cell ({cell})"):]
    found = re.search(rf"{kind} \((\w+)\) \{{(.*?)\}}", block, re.S)
    name, body = found.group(1), found.group(2).replace("\\\n", " ")
    declared = re.search(rf"lu_table_template \({name}\) \{{(.*?)\}}", text, re.S).group(1)
    assert "variable_1 : input_net_transition;" in declared
    assert "variable_2 : total_output_net_capacitance;" in declared
    slews = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', body).group(1).split(",")]
    loads = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', body).group(1).split(",")]
    values = re.search(r"values \((.*?)\);", body, re.S).group(1)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    return slews, loads, rows


def by_hand(slews, loads, rows, slew, load):
    def bracket(index, value):
        for low in range(len(index) - 1):
            if index[low] <= value <= index[low + 1]:
                return low, (value - index[low]) / (index[low + 1] - index[low])
        raise AssertionError(f"{value} outside {index}")
    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    near = rows[i][j] * (1 - v) + rows[i][j + 1] * v
    far = rows[i + 1][j] * (1 - v) + rows[i + 1][j + 1] * v
    return near * (1 - u) + far * u


def test_ratio_against_raw_tables():
    own = by_hand(*raw_table(compare.DEFAULTS["tt_lib"], "bf_inv_1", "cell_fall"), 0.0186, 0.006)
    kit = by_hand(*raw_table(compare.DEFAULTS["kit_tt_lib"], "sg13g2_inv_1", "cell_fall"),
                  0.0186, 0.006)
    paths = dict(compare.DEFAULTS)
    row = figures(paths)[("bf_inv_1", "A-Y/cell_fall/tt")]
    assert row["value"] == pytest.approx(own * 1e3, rel=1e-9)
    assert row["kit_value"] == pytest.approx(kit * 1e3, rel=1e-9)
    assert row["ratio"] == pytest.approx(own / kit, rel=1e-9)


# --- document and command line ------------------------------------------------------

def test_document_lists_limits_and_verdicts(tmp_path):
    paths = case_paths(tmp_path, kit_ss_lib=kit_fall(tmp_path, "0.030, 0.030"))
    text = compare.render(compare.compare(paths), paths)
    words = " ".join(text.split())
    assert "5. Limits" in text
    assert "The ratio may be at most 1.15 for both, unless the cell list" in words
    assert "- bf_dlyasym - cell_rise - 0.8 - The rise is the purpose of the cell." in words
    assert "The capacitance of A of bf_tbuf is judged although its arcs are left out" in words
    assert "The capacitance of OE of bf_tbuf is not judged" in words
    assert "Of the 14 judged figures, 13 are within their limits and 1 exceeds its limit." in words
    assert ("- bf_inv_1 - A-Y/cell_fall/ss - 40.0 ps - 30.0 ps - 1.333 - 1.15 - fail"
            in words)


def run(paths, *options):
    arguments = [sys.executable, "-m", "char.compare", *options]
    for key, value in paths.items():
        arguments += ["--" + key.replace("_", "-"), str(value)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def test_check_command_does_not_write_document(tmp_path):
    paths = case_paths(tmp_path)
    result = run(paths, "--check")
    assert result.returncode == 0, result.stderr
    assert "14 figures judged, 14 passed" in result.stdout
    assert not paths["output"].exists()


@pytest.mark.parametrize("key, path", [
    ("tt_lib",     CASES / "absent.lib"),
    ("kit_ss_lib", CASES / "compare_garbled.lib"),
    ("pending",    CASES / "absent_pending"),
])
def test_check_command_fails_on_broken_input(tmp_path, key, path):
    result = run(case_paths(tmp_path, **{key: path}), "--check")
    assert result.returncode == 1
    assert result.stderr.startswith("compare: ")


def test_check_command_fails_on_a_miss(tmp_path):
    paths = case_paths(tmp_path, kit_tt_lib=kit_fall(tmp_path, "0.030, 0.030"))
    result = run(paths, "--check")
    assert result.returncode == 1
    assert "1 failed, 0 of them listed" in result.stdout
