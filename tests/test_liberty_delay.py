# ----------------------------------------------------------------------------
# test_liberty_delay.py  bf_inv_1 Liberty delay against its own simulation
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import libparse

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "bf_inv_1.spice"
LIBERTY = ROOT / "lib" / "bf_slices_tt_1p20V_25C.lib"
PDK_ROOT = Path("/opt/pdk")
SPICE_INIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

VDD       = 1.2
SLEW_NS   = 0.045
LOAD_PF   = 0.0065
RAMP_NS   = SLEW_NS / 0.6     # 20 % to 80 % is 0.6 of the full ramp
START_NS  = 0.1
STOP_NS   = 1.0
TOLERANCE = 0.02

NODES = {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "vss"}

DECK = """\
* bf_inv_1 50 % delay, input {edge}, at tt
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-3 trtol=0.15
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 PWL(0 {start_level} {start}n {start_level} {end}n {end_level})
X1 {nodes} bf_inv_1
CL out 0 {load}p
.tran 0.1p {stop}n 0 1p
.meas tran delay trig v(in) val={half} {edge}=1 targ v(out) val={half} {output_edge}=1
.meas tran out_start find v(out) at=0
.meas tran out_end find v(out) at={stop}n
.end
"""


@pytest.fixture(scope="module")
def ports():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not found, run `make extract` first")
    match = re.search(r"^\.subckt\s+bf_inv_1\s+([^\n]*)$", NETLIST.read_text(), re.M | re.I)
    assert match, f"{NETLIST} holds no subcircuit bf_inv_1"
    names = match.group(1).split()
    assert sorted(names) == sorted(NODES), f"unexpected ports {names}"
    return " ".join(NODES[name] for name in names)


def simulate(folder, edge, nodes):
    """Delay in ns and the output at both ends of the run."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICE_INIT.is_file(), f"{SPICE_INIT} not found"
    shutil.copy(SPICE_INIT, folder / ".spiceinit")

    rising = edge == "rise"
    deck = DECK.format(edge=edge, output_edge="fall" if rising else "rise", netlist=NETLIST,
                       vdd=VDD, half=VDD / 2, nodes=nodes, load=LOAD_PF, stop=STOP_NS,
                       start=START_NS, end=f"{START_NS + RAMP_NS:.6g}",
                       start_level=0 if rising else VDD, end_level=VDD if rising else 0)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^\s*Error", output, re.M), output[-2000:]

    found = {}
    for name in ("delay", "out_start", "out_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert match, f"no {name} measure in the ngspice output:\n{output[-2000:]}"
        found[name] = float(match.group(1))
    return found["delay"] * 1e9, found["out_start"], found["out_end"]


def liberty_delay(kind):
    table = libparse.timing_table(libparse.read(LIBERTY), "bf_inv_1", "Y", "A", kind)
    assert SLEW_NS in table.index_1 and LOAD_PF in table.index_2, \
        f"{LIBERTY} has no grid point at {SLEW_NS} ns, {LOAD_PF} pF"
    return table.values[table.index_1.index(SLEW_NS)][table.index_2.index(LOAD_PF)]


# An input rise is an output fall, so it is compared with cell_fall.
@pytest.mark.parametrize("edge, kind", [("rise", "cell_fall"), ("fall", "cell_rise")])
def test_delay_matches_liberty(tmp_path, ports, edge, kind):
    delay, start, end = simulate(tmp_path, edge, ports)

    # the output must start and end within 2 % of its rails
    high, low = (start, end) if edge == "rise" else (end, start)
    assert high > 0.98 * VDD and low < 0.02 * VDD, (start, end)

    assert delay == pytest.approx(liberty_delay(kind), rel=TOLERANCE)
