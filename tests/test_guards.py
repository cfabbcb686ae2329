# ----------------------------------------------------------------------------
# test_guards.py  dlyasym bench conditions and bf_nand2_1 input order
# ----------------------------------------------------------------------------

import ast
import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest

import test_dlyasym_bench as bench
from char import compare, libparse, midpoints

ROOT = Path(__file__).resolve().parents[1]

LIBRARIES = {
    "tt": "bf_slices_tt_1p20V_25C.lib",
    "ss": "bf_slices_ss_1p08V_125C.lib",
}
COMMITTED = ROOT / "lib"
BUILT = ROOT / "build" / "lib"

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


class GuardError(Exception):
    pass


# --- Liberty reading ---------------------------------------------------------

def read_liberty(path):
    path = Path(path)
    try:
        library = libparse.read(path)
    except (libparse.LibertyError, OSError, UnicodeDecodeError) as error:
        message = str(error)
        raise GuardError(message if str(path) in message else f"{path}: {message}") from None

    time_unit = library.attributes.get("time_unit")
    load_unit = library.complex.get("capacitive_load_unit")
    load_ok = (load_unit is not None and len(load_unit[0]) == 2
               and load_unit[0][0] in ("1", "1.0") and load_unit[0][1].lower() == "pf")
    if time_unit != "1ns" or not load_ok:
        raise GuardError(f"{path}: units are time {time_unit} and load {load_unit}, "
                         "not 1ns and 1 pF")
    return library


def attribute_value(library, path, attribute):
    value = library.attributes.get(attribute)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise GuardError(f"{path}: {attribute} is {value!r}") from None


def delay_table(library, path, cell, pin, output, kind):
    where = f"{path}: {cell} {pin} to {output} {kind}"
    try:
        cell_group = library.one("cell", cell)
        cell_group.one("pin", pin)
        output_group = cell_group.one("pin", output)
    except libparse.LibertyError as error:
        raise GuardError(f"{where}: {error}") from None

    groups = [table for timing in output_group.find("timing")
              if timing.attributes.get("related_pin") == pin for table in timing.find(kind)]
    if len(groups) != 1:
        raise GuardError(f"{where}: {len(groups)} tables, not one")
    templates = libparse.templates(library)
    template = templates.get(groups[0].args[0] if groups[0].args else None)
    variables = None if template is None else (template.attributes.get("variable_1"),
                                                template.attributes.get("variable_2"))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise GuardError(f"{where}: table variables {variables}, not {SLEW_VARIABLE} "
                         f"and {LOAD_VARIABLE}")
    try:
        return libparse.Table(groups[0], templates)
    except libparse.LibertyError as error:
        raise GuardError(f"{where}: {error}") from None


def delay_at(table, slew_ns, load_pf, where):
    """Bilinear value of a table at a point, which must lie inside its index."""
    for name, value, index in (("slew", slew_ns, table.index_1), ("load", load_pf, table.index_2)):
        if not index[0] <= value <= index[-1]:
            raise GuardError(f"{where}: {name} {value:g} lies outside the index {index[0]:g} "
                             f"to {index[-1]:g}")
    value = table.lookup(slew_ns, load_pf)
    if not (math.isfinite(value) and value > 0):
        raise GuardError(f"{where}: delay {value!r} ns at {slew_ns:g} ns and {load_pf:g} pF")
    return value


# ============================================================================
# dlyasym bench conditions
# ============================================================================
# The dline_ratio row holds at the conditions below. The ratio of the Liberty
# at the same point is the reference, so a deck moved to another load or edge
# fails even when its own parameters read right. The tolerance is the 1 %
# interpolation share of the midpoint check, taken for each of the two delays.

BENCH_SLEW_PS   = 20.0      # input edge, 20 % to 80 %
BENCH_LOAD_FF   = 5.0
RATIO_TOLERANCE = 0.02      # bench ratio against the Liberty ratio, relative
SLEW_AGREEMENT  = 0.01      # measured input edge against the stated one, relative
DLYASYM_PHRASE  = "dlyasym bench conditions differ"

DLYASYM = ("bf_dlyasym", "A", "Z")
TYPICAL_NAME = LIBRARIES["tt"]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
TERM = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                  r"(?P<scale>meg|[tgkmunpf])?[a-z]*"
                  r"|(?P<name>[a-z_]\w*)|(?P<operator>[-+*/()]))", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def typical_liberty():
    built = BUILT / TYPICAL_NAME
    return built if built.is_file() else COMMITTED / TYPICAL_NAME


# --- deck parameters ---------------------------------------------------------

def deck_parameters(path):
    """Every .param of a deck, by lower-case name, as the list of its raw values."""
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"bench deck {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    for line in lines:
        words = line.split(None, 1)
        if not words or words[0].lower() != ".param":
            continue
        body = re.split(r"\s\$\s|;", words[1] if len(words) > 1 else "")[0]
        assignments = ASSIGNMENT.findall(body)
        if not assignments or ASSIGNMENT.sub("", body).strip():
            raise GuardError(f"{path}: unparsed line {line.strip()!r}")
        for name, value in assignments:
            found.setdefault(name.lower(), []).append(value.strip("{}'"))
    return found


def evaluate(parameters, name, path, busy=()):
    """Value of one parameter in SI units, through the parameters it names."""
    if name not in parameters:
        raise GuardError(f"{path}: no .param {name}")
    if len(parameters[name]) != 1:
        raise GuardError(f"{path}: .param {name} is set {len(parameters[name])} times")
    if name in busy:
        raise GuardError(f"{path}: .param {name} refers to itself")
    text = parameters[name][0]

    pieces, position = [], 0
    while position < len(text.rstrip()):
        match = TERM.match(text, position)
        if match is None:
            raise GuardError(f"{path}: .param {name} = {text!r} is not an expression")
        if match["number"]:
            scale = SCALES.get((match["scale"] or "").lower(), 1)
            pieces.append(repr(float(match["number"]) * scale))
        elif match["name"]:
            pieces.append(repr(evaluate(parameters, match["name"].lower(), path, busy + (name,))))
        else:
            pieces.append(match["operator"])
        position = match.end()

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise GuardError(f"{path}: .param {name} = {text!r} is not an expression")

    try:
        result = value(ast.parse(" ".join(pieces) or "?", mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise GuardError(f"{path}: .param {name} = {text!r} is not an expression") from None
    if not math.isfinite(result):
        raise GuardError(f"{path}: .param {name} = {text!r} is {result}")
    return result


def slew_fraction(library, path):
    """Share of the swing between the library's slew thresholds."""
    low, high = ({edge: attribute_value(library, path, f"slew_{side}_threshold_pct_{edge}")
                  for edge in ("rise", "fall")} for side in ("lower", "upper"))
    if (low["rise"] != low["fall"] or high["rise"] != high["fall"]
            or not 0 <= low["rise"] < high["rise"] <= 100):
        raise GuardError(f"{path}: slew thresholds {low} to {high} are not one pair for both edges")
    for attribute in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                      "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if attribute_value(library, path, attribute) != 50:
            raise GuardError(f"{path}: {attribute} is not 50, where the bench measures")
    return low["rise"] / 100, high["rise"] / 100


def deck_conditions(path, low, high):
    """Input edge (ps, between the slew thresholds) and load (fF) set by the deck."""
    parameters = deck_parameters(path)
    ramp = evaluate(parameters, "t_ramp", path)
    load = evaluate(parameters, "c_load", path)
    return ramp * (high - low) * 1e12, load * 1e15


def condition_misses(slew_ps, load_ff, source):
    misses = []
    if not math.isclose(slew_ps, BENCH_SLEW_PS, rel_tol=1e-6):
        misses.append(f"{source} sets a {slew_ps:.4g} ps input edge, not {BENCH_SLEW_PS:g} ps")
    if not math.isclose(load_ff, BENCH_LOAD_FF, rel_tol=1e-6):
        misses.append(f"{source} sets c_load to {load_ff:.4g} fF, not {BENCH_LOAD_FF:g} fF")
    return misses


def ratio_miss(bench_ratio, liberty_ratio, tolerance=RATIO_TOLERANCE):
    difference = bench_ratio / liberty_ratio - 1
    if abs(difference) <= tolerance:
        return None
    return (f"bench ratio {bench_ratio:.4f} is {difference * 100:+.2f} % from the Liberty ratio "
            f"{liberty_ratio:.4f} at {BENCH_SLEW_PS:g} ps and {BENCH_LOAD_FF:g} fF, against "
            f"{tolerance * 100:g} %")


# --- measured input edge -------------------------------------------------------

def input_edges(run, low, high):
    """Time (ps) between the slew thresholds on the rising and the falling edge of v(a)."""
    try:
        data = numpy.loadtxt(run.folder / "waves.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise GuardError(f"{run.folder}/waves.txt: {error}") from None
    if data.shape[1] != 4:
        raise GuardError(f"{run.folder}/waves.txt has {data.shape[1]} columns, not 4")
    time, wave = data[:, 0], data[:, 1]
    vdd = bench.TYPICAL["vdd"]
    try:
        rise_low = bench.crossing(time, wave, low * vdd, True, time[0])
        rise_high = bench.crossing(time, wave, high * vdd, True, rise_low)
        fall_high = bench.crossing(time, wave, high * vdd, False, rise_high)
        fall_low = bench.crossing(time, wave, low * vdd, False, fall_high)
    except AssertionError as error:
        raise GuardError(f"{run.folder}/waves.txt: input {error}") from None
    return (rise_high - rise_low) * 1e12, (fall_low - fall_high) * 1e12


# --- bench against Liberty -----------------------------------------------------

@dataclasses.dataclass
class BenchVerdict:
    misses: list
    liberty: Path
    bench_ratio: float
    liberty_ratio: float
    bench_delays: tuple
    liberty_delays: tuple
    input_edges: tuple


def bench_verdict(deck, cell, liberty, folder):
    """The deck's own conditions, its measured input edge and its ratio against the Liberty."""
    cell, liberty = Path(cell), Path(liberty)
    library = read_liberty(liberty)
    low, high = slew_fraction(library, liberty)
    for attribute, wanted in (("nom_voltage", bench.TYPICAL["vdd"]),
                              ("nom_temperature", bench.TYPICAL["temp"])):
        if attribute_value(library, liberty, attribute) != wanted:
            raise GuardError(f"{liberty}: {attribute} is not the bench's {wanted}")
    tables = [delay_table(library, liberty, *DLYASYM, kind) for kind in ("cell_rise", "cell_fall")]
    where = f"{liberty}: {' '.join(DLYASYM)}"
    rise, fall = (delay_at(table, BENCH_SLEW_PS * 1e-3, BENCH_LOAD_FF * 1e-3, where)
                  for table in tables)

    slew_ps, load_ff = deck_conditions(deck, low, high)
    misses = condition_misses(slew_ps, load_ff, Path(deck).name)

    if not cell.is_file():
        raise GuardError(f"{cell} is missing: run make extract first")
    run = bench.simulate(folder, cell, waves=True, deck=deck)
    try:
        bench.assert_clean(run)
    except AssertionError as error:
        raise GuardError(f"bench run on {cell.name} is not clean: {error}") from None
    figures = [run.figures.get(name, math.nan)
               for name in ("rise_delay_ps", "fall_delay_ps", bench.FIGURE)]
    if not all(math.isfinite(value) and value > 0 for value in figures):
        raise GuardError(f"bench run on {cell.name} printed {figures}; see {run.folder}/run.log")

    edges = input_edges(run, low, high)
    for edge, measured in zip(("rising", "falling"), edges):
        if not math.isclose(measured, BENCH_SLEW_PS, rel_tol=SLEW_AGREEMENT):
            misses.append(f"the {edge} input edge measures {measured:.3f} ps, "
                          f"not {BENCH_SLEW_PS:g} ps")
    miss = ratio_miss(figures[2], rise / fall)
    if miss:
        misses.append(miss)
    return BenchVerdict(misses, liberty, figures[2], rise / fall, tuple(figures[:2]),
                        (rise * 1e3, fall * 1e3), edges)


def assert_bench_conditions(verdict):
    assert not verdict.misses, f"{DLYASYM_PHRASE} ({verdict.liberty}): " + "; ".join(verdict.misses)


def deck_copy(tmp_path, old, new):
    text = bench.DECK.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {bench.DECK.name} exactly once"
    path = tmp_path / "dlyasym.sp"
    path.write_text(text.replace(old, new))
    return path


# --- guard ---------------------------------------------------------------------

def test_dlyasym_bench_conditions(tmp_path):
    verdict = bench_verdict(bench.DECK, bench.EXTRACTED, typical_liberty(), tmp_path / "run")

    assert_bench_conditions(verdict)


# --- edited decks --------------------------------------------------------------

def test_dlyasym_light_load_deck_fails(tmp_path):
    deck = deck_copy(tmp_path, ".param c_load = 5f", ".param c_load = 1f")
    verdict = bench_verdict(deck, bench.EXTRACTED, typical_liberty(), tmp_path / "run")

    assert any("c_load to 1 fF" in miss for miss in verdict.misses)
    assert any("bench ratio" in miss for miss in verdict.misses)
    with pytest.raises(AssertionError, match=DLYASYM_PHRASE):
        assert_bench_conditions(verdict)


def test_dlyasym_load_wired_past_c_load_fails_on_ratio(tmp_path):
    deck = deck_copy(tmp_path, "CL   z 0 {c_load}", "CL   z 0 1f")
    verdict = bench_verdict(deck, bench.EXTRACTED, typical_liberty(), tmp_path / "run")

    assert len(verdict.misses) == 1 and "bench ratio" in verdict.misses[0]


def test_dlyasym_slow_edge_deck_fails(tmp_path):
    deck = deck_copy(tmp_path, ".param t_ramp = {20p / 0.6}", ".param t_ramp = {40p / 0.6}")
    verdict = bench_verdict(deck, bench.EXTRACTED, typical_liberty(), tmp_path / "run")

    assert any("40 ps input edge" in miss for miss in verdict.misses)
    assert any("rising input edge measures 40" in miss for miss in verdict.misses)
    assert any("falling input edge measures 40" in miss for miss in verdict.misses)
    assert any("bench ratio" in miss for miss in verdict.misses)


# --- limits --------------------------------------------------------------------

@pytest.mark.parametrize("factor, inside", [
    (1 + RATIO_TOLERANCE * 0.99, True),
    (1 + RATIO_TOLERANCE * 1.01, False),
    (1 - RATIO_TOLERANCE * 0.99, True),
    (1 - RATIO_TOLERANCE * 1.01, False),
], ids=["just_above", "past_above", "just_below", "past_below"])
def test_dlyasym_ratio_tolerance_edges(factor, inside):
    assert (ratio_miss(2.8 * factor, 2.8) is None) == inside


@pytest.mark.parametrize("slew_ps, load_ff, count", [
    (BENCH_SLEW_PS, BENCH_LOAD_FF, 0),
    (BENCH_SLEW_PS * 1.001, BENCH_LOAD_FF, 1),
    (BENCH_SLEW_PS * 0.999, BENCH_LOAD_FF, 1),
    (BENCH_SLEW_PS, BENCH_LOAD_FF * 1.001, 1),
    (BENCH_SLEW_PS, BENCH_LOAD_FF * 0.999, 1),
    (BENCH_SLEW_PS * 2, 1.0, 2),
])
def test_dlyasym_condition_edges(slew_ps, load_ff, count):
    assert len(condition_misses(slew_ps, load_ff, "deck")) == count


def test_dlyasym_deck_parameters_follow_references(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* parameters\n.param base = 10p c_load = {2 * 2.5f}\n"
                    "+ t_ramp = {(base + 10p) / 0.6} ; ramp\n")
    slew_ps, load_ff = deck_conditions(deck, 0.2, 0.8)

    assert slew_ps == pytest.approx(20.0)
    assert load_ff == pytest.approx(5.0)


# --- missing or garbled input --------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (".param c_load = 5f\n", "", "no .param c_load"),
    (".param t_ramp = {20p / 0.6}\n", "", "no .param t_ramp"),
    (".param c_load = 5f", ".param c_load = {5f *}", "not an expression"),
    (".param c_load = 5f", ".param c_load = five", "no .param five"),
    (".param c_load = 5f", ".param c_load = 5f\n.param c_load = 1f", "set 2 times"),
    (".param t_ramp = {20p / 0.6}", ".param t_ramp = {t_ramp / 0.6}", "refers to itself"),
    (".param c_load = 5f", ".param c_load 5f", "unparsed line"),
], ids=["no_c_load", "no_t_ramp", "dangling_operator", "unknown_name", "set_twice",
        "self_reference", "no_equals"])
def test_dlyasym_garbled_deck_fails(tmp_path, old, new, message):
    deck = deck_copy(tmp_path, old, new)
    with pytest.raises(GuardError, match=message):
        bench_verdict(deck, bench.EXTRACTED, typical_liberty(), tmp_path / "run")


def test_dlyasym_missing_deck_fails(tmp_path):
    with pytest.raises(GuardError, match="not found"):
        bench_verdict(tmp_path / "absent.sp", bench.EXTRACTED, typical_liberty(), tmp_path / "run")


def test_dlyasym_missing_netlist_fails(tmp_path):
    with pytest.raises(GuardError, match="is missing"):
        bench_verdict(bench.DECK, tmp_path / "bf_dlyasym.spice", typical_liberty(),
                      tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_dlyasym_garbled_netlist_fails(tmp_path):
    with pytest.raises(GuardError, match="not clean"):
        bench_verdict(bench.DECK, bench.CASES / "dlyasym_garbled.spice", typical_liberty(),
                      tmp_path / "run")


def test_dlyasym_missing_liberty_fails(tmp_path):
    with pytest.raises(GuardError, match="not found"):
        bench_verdict(bench.DECK, bench.EXTRACTED, tmp_path / TYPICAL_NAME, tmp_path / "run")


@pytest.mark.parametrize("old, new, message", [
    ("cell (bf_dlyasym)", "cell (bf_dlyasym_old)", "0 cell groups named bf_dlyasym"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;",
     "slew thresholds"),
    ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;",
     "output_threshold_pct_rise"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "units"),
    ("  cell (bf_inv_1) {", "  cell (bf_inv_1) {{", "expected"),
], ids=["no_cell", "other_voltage", "uneven_slew_thresholds", "other_delay_threshold", "other_unit",
        "extra_brace"])
def test_dlyasym_garbled_liberty_fails(tmp_path, old, new, message):
    text = typical_liberty().read_text()
    assert text.count(old) == 1
    liberty = tmp_path / TYPICAL_NAME
    liberty.write_text(text.replace(old, new))
    with pytest.raises(GuardError, match=message):
        bench_verdict(bench.DECK, bench.EXTRACTED, liberty, tmp_path / "run")


# ============================================================================
# bf_nand2_1 input order
# ============================================================================
# A drives the NMOS next to Y and B the one next to VSS. A rising A finds the
# inner node already at VSS, so only Y discharges, while a rising B must first
# discharge the inner node. A falling B leaves the inner node to charge with Y
# through the upper device. A is the faster input on both output edges.

NAND2          = "bf_nand2_1"
NAND2_PHRASE   = "A is not the faster input of bf_nand2_1"
ORDER_KINDS    = ("cell_fall", "cell_rise")
ORDER_POINTS   = ((compare.SLEW_NS, compare.LOAD_PF),     # common point of the kit comparison
                  (0.06, 0.010))                          # inside the ring window
ORDER_MARGIN   = 0.02       # least excess of B over A, relative to A

# The fall order turns over at slow input edges (from 0.3 ns and 9 fF at tt,
# 0.6 ns and 35 fF at ss), so both points lie inside the ring window. A swap
# makes the excess negative. The margin sits above the 1 % interpolation
# share of the midpoint check, so a near tie of the two inputs cannot pass.


def order_libraries():
    found = [pytest.param(COMMITTED / name, id=f"committed_{corner}")
             for corner, name in LIBRARIES.items()]
    found += [pytest.param(BUILT / name, id=f"built_{corner}")
              for corner, name in LIBRARIES.items() if (BUILT / name).is_file()]
    return found


def input_leads(path, points=ORDER_POINTS, kinds=ORDER_KINDS):
    """B to Y over A to Y, less one, at every point and kind, with both delays in ns."""
    path = Path(path)
    library = read_liberty(path)
    leads = []
    for kind in kinds:
        tables = {pin: delay_table(library, path, NAND2, pin, "Y", kind) for pin in ("A", "B")}
        for slew, load in points:
            a, b = (delay_at(tables[pin], slew, load, f"{path}: {NAND2} {pin} to Y {kind}")
                    for pin in ("A", "B"))
            leads.append((kind, slew, load, a, b, b / a - 1))
    return leads


def order_misses(path, points=ORDER_POINTS, kinds=ORDER_KINDS, margin=ORDER_MARGIN):
    misses = []
    for kind, slew, load, a, b, lead in input_leads(path, points, kinds):
        if not lead >= margin:
            misses.append(f"{Path(path).name} {kind} at {slew * 1e3:g} ps and {load * 1e3:g} fF: "
                          f"A {a * 1e3:.2f} ps, B {b * 1e3:.2f} ps, B over A {lead * 100:+.2f} % "
                          f"against the {margin * 100:g} % required")
    return misses


def assert_order(path):
    misses = order_misses(path)
    assert not misses, f"{NAND2_PHRASE} ({path}): " + "; ".join(misses)


def swapped_inputs(text, cell=NAND2):
    """Liberty text with pins A and B of one cell exchanged, arcs, power and states alike."""
    start = text.find(f"cell ({cell})")
    assert start >= 0, f"no cell ({cell}) in the Liberty"
    depth, end = 0, text.index("{", start)
    for end in range(end, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    assert depth == 0, f"cell ({cell}) is not closed"
    block, count = re.subn(r"\b[AB]\b", lambda match: "B" if match[0] == "A" else "A",
                           text[start:end])
    assert count > 0
    return text[:start] + block + text[end:]


def library_copy(tmp_path, corner, old, new):
    text = (COMMITTED / LIBRARIES[corner]).read_text()
    start = text.index(f"cell ({NAND2})")
    assert text.count(old, start) >= 1, f"{old!r} is not in {NAND2}"
    path = tmp_path / LIBRARIES[corner]
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return path


# --- guard ---------------------------------------------------------------------

@pytest.mark.parametrize("path", order_libraries())
def test_nand2_a_is_faster_input(path):
    assert_order(path)


# --- swapped inputs ------------------------------------------------------------

@pytest.mark.parametrize("corner", LIBRARIES)
def test_nand2_swapped_inputs_fail(tmp_path, corner):
    path = tmp_path / f"swapped_{LIBRARIES[corner]}"
    path.write_text(swapped_inputs((COMMITTED / LIBRARIES[corner]).read_text()))

    misses = order_misses(path)
    assert len(misses) == len(ORDER_POINTS) * len(ORDER_KINDS)
    with pytest.raises(AssertionError, match=NAND2_PHRASE):
        assert_order(path)


def test_nand2_swap_exchanges_arcs(tmp_path):
    original = COMMITTED / LIBRARIES["tt"]
    path = tmp_path / "swapped.lib"
    path.write_text(swapped_inputs(original.read_text()))

    before, after = input_leads(original), input_leads(path)
    for (_, _, _, a, b, _), (_, _, _, swapped_a, swapped_b, _) in zip(before, after):
        assert (swapped_a, swapped_b) == (b, a)


# --- limits --------------------------------------------------------------------

@pytest.mark.parametrize("corner", LIBRARIES)
def test_nand2_margin_edges(corner):
    path = COMMITTED / LIBRARIES[corner]
    leads = input_leads(path)
    least = min(lead for *_, lead in leads)

    assert order_misses(path, margin=least - 1e-4) == []
    assert len(order_misses(path, margin=least + 1e-4)) == 1


def test_nand2_second_point_inside_ring_window():
    assert midpoints.in_window(*ORDER_POINTS[1])


# --- missing or garbled input --------------------------------------------------

def test_nand2_missing_liberty_fails(tmp_path):
    with pytest.raises(GuardError, match="not found"):
        order_misses(tmp_path / LIBRARIES["tt"])


@pytest.mark.parametrize("old, new, message", [
    (f"cell ({NAND2})", "cell (bf_nand3_1)", f"0 cell groups named {NAND2}"),
    ("pin (B)", "pin (C)", "0 pin groups named B"),
    ("pin (Y)", "pin (ZN)", "0 pin groups named Y"),
    ('related_pin : "B";', 'related_pin : "C";', "0 tables"),
    ("cell_fall (bf_delay)", "cell_fall (bf_other)", "variables None"),
    ("values ( \\", "values ( \"0.1, x\", \\", "not a list of numbers|rows"),
    ("{", "{{", "expected"),
], ids=["no_cell", "no_input_pin", "no_output_pin", "no_b_arcs", "no_template", "bad_number",
        "extra_brace"])
def test_nand2_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(GuardError, match=message):
        order_misses(library_copy(tmp_path, "tt", old, new))


@pytest.mark.parametrize("point", [(0.001, 0.006), (compare.SLEW_NS, 0.5)], ids=["slew", "load"])
def test_nand2_point_outside_index_fails(point):
    with pytest.raises(GuardError, match="outside the index"):
        order_misses(COMMITTED / LIBRARIES["tt"], points=(point,))


def test_nand2_truncated_liberty_fails(tmp_path):
    text = (COMMITTED / LIBRARIES["tt"]).read_text()
    path = tmp_path / LIBRARIES["tt"]
    path.write_text(text[:text.index("\n", text.index(f"cell ({NAND2})") + 2000) + 1])
    with pytest.raises(GuardError, match="expected|ends"):
        order_misses(path)
