# ----------------------------------------------------------------------------
# test_verilog.py  specify delay writer tests
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import libparse, verilog
from char.verilog import SpecifyError

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "cells"
LIBERTY = ROOT / "lib" / "bf_slices_tt_1p20V_25C.lib"
INVERTER = (MODELS / "bf_inv_1.v").read_text()
PATH_DELAY = re.compile(r"^\s*(?:if \((.*?)\) )?\((?:posedge )?(\w+) => \(?(\w+)(?: : \w+\))?\) = \(([-\d., ]+)\);",
                        re.M)


def block_of(text):
    start = text.index(f"  {verilog.MARK}\n")
    end = text.index("  endspecify\n") + len("  endspecify\n")
    return text[start:end]


# --- nearest grid point ------------------------------------------------------
# Values below are exact in binary, so the ties are exact.

@pytest.mark.parametrize("index, value, position", [
    ([1.0, 3.0],      2.0,   0),
    ([0.25, 0.75],    0.5,   0),
    ([0.5, 1.0, 1.5], 1.25,  1),
    ([1.0, 3.0],      1.75,  0),
    ([1.0, 3.0],      2.25,  1),
    ([0.5, 1.0, 1.5], 1.375, 2),
    ([0.5, 1.0, 1.5], 1.125, 1),
    ([1.0, 3.0],      -5.0,  0),
    ([1.0, 3.0],      9.0,   1),
])
def test_nearest(index, value, position):
    assert verilog.nearest(index, value) == position


# --- rewrite -----------------------------------------------------------------

NEW_BLOCK = verilog.specify_block([("A", "Y", (0.1, 0.25))])


def test_rewrite_replaces_block():
    old = block_of(INVERTER)
    text = verilog.rewrite(INVERTER, NEW_BLOCK)
    assert text == INVERTER.replace(old, NEW_BLOCK)
    assert "(A => Y) = (0.1000, 0.2500);" in text
    assert text.count("endspecify") == 1


@pytest.mark.parametrize("gap", ["\n", ""], ids=["blank line", "no blank line"])
def test_rewrite_inserts_block(gap):
    block = block_of(INVERTER)
    bare = INVERTER.replace("\n" + block, gap)
    assert "specify" not in bare
    assert verilog.rewrite(bare, block) == INVERTER


def test_rewrite_without_endmodule_fails():
    bare = INVERTER.replace("\n" + block_of(INVERTER), "").replace("endmodule\n", "")
    with pytest.raises(SpecifyError):
        verilog.rewrite(bare, NEW_BLOCK)


def test_rewrite_two_modules_fails():
    bare = INVERTER.replace("\n" + block_of(INVERTER), "")
    with pytest.raises(SpecifyError):
        verilog.rewrite(bare + bare.replace("bf_inv_1", "bf_inv_2"), NEW_BLOCK)


def test_rewrite_two_modules_with_block_fails():
    with pytest.raises(SpecifyError):
        verilog.rewrite(INVERTER + INVERTER.replace("bf_inv_1", "bf_inv_2"), NEW_BLOCK)


def test_rewrite_unmarked_block_not_doubled():
    unmarked = INVERTER.replace(f"  {verilog.MARK}\n", "")
    text = verilog.rewrite(unmarked, NEW_BLOCK)
    assert text.count("endspecify") == 1


# --- committed models --------------------------------------------------------

def test_committed_delays_match_liberty():
    library = libparse.read(LIBERTY)
    expected = {}
    for cell in library.find("cell"):
        expected.setdefault(cell.args[0], {})
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                related = timing.attributes["related_pin"]
                kind = timing.attributes.get("timing_type", "combinational")
                if kind in verilog.CHECKS:
                    continue
                when = timing.attributes.get("when")
                twins = [other for other in pin.find("timing") if other.attributes.get("related_pin") == related
                         and other.attributes.get("timing_type", "combinational") == kind]
                when = when if len(twins) > 1 else None
                rise = libparse.timing_table(library, cell.args[0], pin.args[0], related, "cell_rise", kind, when)
                fall = libparse.timing_table(library, cell.args[0], pin.args[0], related, "cell_fall", kind, when)
                # a three-state output's rise and fall tables have load axes of their own
                picked = []
                for table in (rise, fall):
                    i = min(range(len(table.index_1)), key=lambda k: abs(table.index_1[k] - 0.02))
                    j = min(range(len(table.index_2)), key=lambda k: abs(table.index_2[k] - 0.005))
                    picked.append(table.values[i][j])
                key = (related, pin.args[0], verilog.condition(when) if when else "")
                expected[cell.args[0]].setdefault(key, {})[kind] = tuple(picked)

    assert expected["bf_inv_1"] and expected["bf_dlyasym"]
    for cell, arcs in expected.items():
        model = MODELS / f"{cell}.v"
        assert model.is_file(), f"{model} not found"
        found = {}
        for when, related, output, values in PATH_DELAY.findall(model.read_text()):
            found[(related, output, when)] = tuple(float(value) for value in values.split(","))
        assert found.keys() == arcs.keys(), cell
        for arc, kinds in arcs.items():
            if "combinational" in kinds:
                wanted = kinds["combinational"]
            elif "rising_edge" in kinds:
                wanted = kinds["rising_edge"]
            else:
                (enable_rise, enable_fall) = kinds["three_state_enable"]
                (disable_rise, disable_fall) = kinds["three_state_disable"]
                wanted = (enable_rise, enable_fall, disable_rise, enable_rise, disable_fall, enable_fall)
            assert found[arc] == tuple(pytest.approx(value, abs=5e-5) for value in wanted), f"{cell} {arc}"

# --- conditional paths --------------------------------------------------------

TWIN_LIB = """library (twin) {
  lu_table_template (d) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1"); index_2 ("0.005, 0.01"); }
  cell (m) {
    pin (Z) {
      timing () { related_pin : "S"; timing_sense : positive_unate; when : "!A&B";
        cell_rise (d) { values ("0.11, 0.12", "0.13, 0.14"); }
        cell_fall (d) { values ("0.21, 0.22", "0.23, 0.24"); } }
      timing () { related_pin : "S"; timing_sense : negative_unate; when : "A&!B";
        cell_rise (d) { values ("0.31, 0.32", "0.33, 0.34"); }
        cell_fall (d) { values ("0.41, 0.42", "0.43, 0.44"); } }
    }
  }
}"""


def test_arcs_told_apart_by_when_become_conditional_paths():
    found = verilog.delays(libparse.parse(TWIN_LIB), "m")
    assert found == [("S", "Z", (0.11, 0.21), "!A&B"), ("S", "Z", (0.31, 0.41), "A&!B")]
    block = verilog.specify_block(found)
    assert "    if (A == 1'b0 && B == 1'b1) (S => Z) = (0.1100, 0.2100);" in block
    assert "    if (A == 1'b1 && B == 1'b0) (S => Z) = (0.3100, 0.4100);" in block


@pytest.mark.parametrize("change", [('when : "A&!B";', 'when : "!A&B";'), ('when : "A&!B";', "")])
def test_twin_arcs_without_their_own_when_fail(change):
    with pytest.raises(verilog.SpecifyError, match="not told apart"):
        verilog.delays(libparse.parse(TWIN_LIB.replace(*change)), "m")


def test_garbled_condition_fails():
    with pytest.raises(verilog.SpecifyError, match="not a product"):
        verilog.condition("A|B")


# --- three-state paths -------------------------------------------------------

def test_three_state_path_has_six_delays():
    block = verilog.specify_block([("OE", "Z", (0.1, 0.2, 0.3, 0.1, 0.4, 0.2))])
    assert "(OE => Z) = (0.1000, 0.2000, 0.3000, 0.1000, 0.4000, 0.2000);" in block


# --- latch checks --------------------------------------------------------------

LATCH_LIB = """library (latch) {
  lu_table_template (c) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1"); index_2 ("0.02, 0.1"); }
  lu_table_template (p) { variable_1 : constrained_pin_transition; index_1 ("0.02, 0.1"); }
  cell (l) {
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (D) {
      timing () { related_pin : "G"; timing_type : setup_falling;
        rise_constraint (c) { values ("0.04, 0.05", "0.06, 0.07"); }
        fall_constraint (c) { values ("0.08, 0.09", "0.10, 0.11"); } }
      timing () { related_pin : "G"; timing_type : hold_falling;
        rise_constraint (c) { values ("-0.05, -0.06", "-0.07, -0.08"); }
        fall_constraint (c) { values ("-0.01, -0.02", "-0.03, -0.04"); } }
    }
    pin (G) {
      timing () { related_pin : "G"; timing_type : min_pulse_width;
        rise_constraint (p) { values ("0.09, 0.12"); } }
    }
  }
}
"""


def test_latch_checks_take_the_larger_edge():
    found = verilog.checks(libparse.parse(LATCH_LIB), "l")
    assert ("setuphold", "D", "G", 0.08, -0.01) in found
    assert ("width", "G", 0.09) in found


def test_setup_without_hold_fails():
    text = LATCH_LIB[:LATCH_LIB.index("      timing () { related_pin : \"G\"; timing_type : hold_falling;")]
    text += "    }\n  }\n}\n"
    with pytest.raises(SpecifyError, match="setup without hold"):
        verilog.checks(libparse.parse(text), "l")


def test_latch_checks_written_as_setuphold_and_width():
    block = verilog.specify_block([], [("setuphold", "D", "G", 0.08, -0.01), ("width", "G", 0.09)])
    assert "$setuphold(negedge G, D, 0.0800, -0.0100);" in block
    assert "$width(posedge G, 0.0900);" in block


# --- floating inputs ---------------------------------------------------------
# Each model runs its own bench from the float benches, which prints a STEP
# line for every vector: the inputs, the outputs seen and the outputs wanted.

CASES = ROOT / "tests" / "cases"
FLOAT_BENCHES = CASES / "verilog_float.v"
PARTS = {"bf_cfgbit2": ["bf_cfgbit"]}
STEP = re.compile(r"STEP(.*?) : (.*?) : (.*)")
LEVEL = re.compile(r"(\w+)=([01xz])")


class BenchError(Exception):
    pass


def model_files(cell):
    return [MODELS / f"{name}.v" for name in (cell, *PARTS.get(cell, ()))]


def model_ports(path, cell):
    """(inputs, outputs) of the module cell in path, in declaration order."""
    module = re.search(rf"^module {cell}\b.*?^endmodule\b", path.read_text(), re.S | re.M)
    if module is None:
        raise BenchError(f"{path} holds no module {cell}")
    declared = re.findall(r"^\s*(input|output)\s+(\w+)\s*;", module[0], re.M)
    return ([name for kind, name in declared if kind == "input"],
            [name for kind, name in declared if kind == "output"])


def float_run(cell, models, folder):
    """What vvp prints for the float bench of cell, run on the given model files."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    image = folder / f"float_{cell}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", f"float_{cell}", "-o", str(image),
                               str(FLOAT_BENCHES), *map(str, models)], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on float_{cell}: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    if ran.returncode:
        raise BenchError(f"vvp failed on float_{cell}: {ran.stderr.strip()}")
    return ran.stdout


def levels(text):
    found = {}
    for word in text.split():
        match = LEVEL.fullmatch(word)
        if match is None or match[1] in found:
            raise BenchError(f"unreadable level {word!r}")
        found[match[1]] = match[2]
    return found


def float_misses(printed, inputs, outputs):
    """Steps whose outputs differ from the bench's wanted levels, and inputs or outputs the bench leaves out."""
    lines = printed.splitlines()
    if "DONE" not in lines:
        raise BenchError("the bench did not finish")
    steps = []
    for line in lines:
        if not line.startswith("STEP"):
            continue
        match = STEP.fullmatch(line)
        if match is None:
            raise BenchError(f"unreadable step {line!r}")
        applied, seen, wanted = map(levels, match.groups())
        if list(applied) != inputs or set(seen) != set(outputs) or set(wanted) != set(outputs):
            raise BenchError(f"step {line!r} does not name the ports {inputs} and {outputs}")
        steps.append((applied, seen, wanted))

    def known(applied, *but):
        return all(level in "01" for pin, level in applied.items() if pin not in but)

    misses = []
    for applied, seen, wanted in steps:
        vector = " ".join(f"{pin}={level}" for pin, level in applied.items())
        misses += [f"{vector}: {pin} is {seen[pin]}, wanted {wanted[pin]}" for pin in outputs if seen[pin] != wanted[pin]]

    # coverage of the bench itself
    for pin in inputs:
        floated = [wanted for applied, _, wanted in steps if applied[pin] == "z" and known(applied, pin)]
        if not any("x" in wanted.values() for wanted in floated):
            misses.append(f"no step floats {pin} alone and wants x on an output")
    for pin in outputs:
        if not any(wanted[pin] in "01" for applied, _, wanted in steps if known(applied)):
            misses.append(f"no step with every input known wants a level on {pin}")
    return misses


@pytest.mark.parametrize("cell", sorted(path.stem for path in MODELS.glob("*.v")))
def test_floating_input_gives_x(cell, tmp_path):
    files = model_files(cell)
    inputs, outputs = model_ports(files[0], cell)
    assert float_misses(float_run(cell, files, tmp_path), inputs, outputs) == []


# Models of the old form, which pass a floating input on as z or ignore it.
@pytest.mark.parametrize("cell, case, miss", [
    ("bf_dlyasym", "dlyasym_assign.v", "A=z: Z is z, wanted x"),
    ("bf_tbuf",    "tbuf_assign.v",    "A=z OE=1: Z is z, wanted x"),
    ("bf_cfgbit",  "cfgbit_always.v",  "WL=1 BL=z RWL=1 RWLB=0: Q is z, wanted x"),
    ("bf_cfgbit",  "cfgbit_always.v",  "WL=z BL=0 RWL=1 RWLB=0: Q is 1, wanted x"),
    ("bf_cfgbit",  "cfgbit_always.v",  "WL=0 BL=1 RWL=0 RWLB=z: RBL is z, wanted x"),
])
def test_passing_model_rejected(cell, case, miss, tmp_path):
    inputs, outputs = model_ports(CASES / case, cell)
    assert miss in float_misses(float_run(cell, [CASES / case], tmp_path), inputs, outputs)


def test_model_without_bench_fails(tmp_path):
    model = tmp_path / "bf_nokit.v"
    model.write_text("module bf_nokit (A, Y);\n  input  A;\n  output Y;\n  not (Y, A);\nendmodule\n")
    with pytest.raises(BenchError, match="iverilog failed on float_bf_nokit"):
        float_run("bf_nokit", [model], tmp_path)


@pytest.mark.parametrize("present, absent", [([], "iverilog"), (["iverilog"], "vvp")])
def test_missing_simulator_fails(present, absent, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in present:
        (tools / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(BenchError, match=f"{absent} not found"):
        float_run("bf_inv_1", model_files("bf_inv_1"), tmp_path)


def test_ports_of_latch_model_leave_out_its_primitive():
    assert model_ports(MODELS / "bf_cfgbit.v", "bf_cfgbit") == (["WL", "BL", "RWL", "RWLB"], ["RBL", "Q", "QB"])


def test_ports_of_missing_module_fail():
    with pytest.raises(BenchError, match="no module bf_nokit"):
        model_ports(MODELS / "bf_inv_1.v", "bf_nokit")


# --- judging a printout ------------------------------------------------------

NAND_PRINTOUT = """STEP A=1 B=1 : Y=0 : Y=0
STEP A=0 B=1 : Y=1 : Y=1
STEP A=z B=1 : Y=x : Y=x
STEP A=1 B=z : Y=x : Y=x
DONE
"""


def nand_misses(printed):
    return float_misses(printed, ["A", "B"], ["Y"])


def test_good_printout_has_no_miss():
    assert nand_misses(NAND_PRINTOUT) == []


@pytest.mark.parametrize("seen, wanted", [("z", "x"), ("x", "z"), ("1", "x"), ("x", "1"), ("0", "1"), ("1", "0")])
def test_other_level_is_a_miss(seen, wanted):
    printed = NAND_PRINTOUT.replace("STEP A=0 B=1 : Y=1 : Y=1", f"STEP A=0 B=1 : Y={seen} : Y={wanted}")
    assert nand_misses(printed) == [f"A=0 B=1: Y is {seen}, wanted {wanted}"]


def test_input_floated_with_another_is_not_covered():
    printed = NAND_PRINTOUT.replace("STEP A=1 B=z : Y=x : Y=x", "STEP A=z B=z : Y=x : Y=x")
    assert nand_misses(printed) == ["no step floats B alone and wants x on an output"]


def test_floating_input_wanting_a_level_is_not_covered():
    printed = NAND_PRINTOUT.replace("STEP A=1 B=z : Y=x : Y=x", "STEP A=0 B=z : Y=1 : Y=1")
    assert nand_misses(printed) == ["no step floats B alone and wants x on an output"]


def test_output_never_known_is_a_miss():
    printed = "STEP A=z B=1 : Y=x : Y=x\nSTEP A=1 B=z : Y=x : Y=x\nDONE\n"
    assert nand_misses(printed) == ["no step with every input known wants a level on Y"]


def test_model_with_no_ports_needs_only_done():
    assert float_misses("DONE\n", [], []) == []


@pytest.mark.parametrize("printed", [
    NAND_PRINTOUT.replace("DONE\n", ""),
    "",
    NAND_PRINTOUT.replace("Y=x : Y=x", "Y=x Y=x", 1),
    NAND_PRINTOUT.replace("A=z B=1 : Y=x", "A=z B=1 : Y=X"),
    NAND_PRINTOUT.replace("A=0 B=1", "A=0 C=1"),
    NAND_PRINTOUT.replace("A=0 B=1", "B=1 A=0"),
    NAND_PRINTOUT.replace("A=0 B=1", "A=0 B=1 B=1"),
    NAND_PRINTOUT.replace(": Y=1 : Y=1", ": Y=1 : "),
], ids=["no DONE", "empty", "two fields", "capital X", "unknown pin", "pins reordered", "pin twice", "nothing wanted"])
def test_garbled_printout_fails(printed):
    with pytest.raises(BenchError):
        nand_misses(printed)
