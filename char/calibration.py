# ----------------------------------------------------------------------------
# calibration.py  bf_inv_1 ring in ngspice against Liberty
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from char import ring
from char.decks import CharError, header, load_corners, number, run_deck, subckt_ports
from char.midpoints import PENDING, listed_misses

ROOT = Path(__file__).resolve().parents[1]

STAGES   = 5
SKIP     = 5        # rising crossings of n0 before the measured cycles
CYCLES   = 5        # periods averaged
WINDOW   = 25       # predicted periods simulated
STEP     = 0.001    # ns, largest time step
WAVES    = "waves.txt"

# The ramp bias, measured on this ring, holds 2.5 % of the 5 % ring-agreement budget.
SHARE_PCT = 2.5
ROW       = "project:calibration:"


@dataclass
class Calibration:
    corner: str
    simulated: float
    predicted: float
    folder: Path

    @property
    def error_pct(self):
        return (self.predicted - self.simulated) / self.simulated * 100


# --- deck --------------------------------------------------------------------

def ring_deck(netlist, corner, stages, stop_ns):
    cell, pin, output = ring.INVERTER
    ports = subckt_ports(netlist, cell)
    half = corner["vdd"] / 2
    lines = header(f"{cell} ring of {stages} at {corner['name']}", cell, netlist, corner)
    for position in range(stages):
        nodes = {pin: f"n{position}", output: f"n{(position + 1) % stages}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"X{position} {' '.join(nodes[port] for port in ports)} {cell}")

    # The operating point is solved with n0 held low, and the ring starts when it is let go.
    lines += [
        ".ic v(n0)=0",
        ".control",
        "set num_threads=1",
        f"tran {STEP / 10:.4g}n {stop_ns:.6g}n 0 {STEP:.4g}n",
        f"meas tran t_first when v(n0)={half:.6g} rise={SKIP + 1}",
        f"meas tran t_last when v(n0)={half:.6g} rise={SKIP + CYCLES + 1}",
        f"let period = (t_last - t_first) / {CYCLES}",
        'echo "PERIOD $&t_first $&t_last $&period" >> points.txt',
        f"wrdata {WAVES} v(n0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(netlist, corner, stages, stop_ns, folder):
    """Mean period in ns of the ngspice ring over the measured cycles."""
    lines = run_deck(folder, ring_deck(netlist, corner, stages, stop_ns))
    if len(lines) != 1:
        raise CharError(f"{folder}: {len(lines)} lines in points.txt, not one")
    fields = lines[0].split()
    if len(fields) != 4 or fields[0] != "PERIOD":
        raise CharError(f"{folder}: unparsed line {lines[0]!r}")
    t_first, t_last, period = (number(text, folder) for text in fields[1:])
    if not (0 < t_first < t_last and period > 0):
        raise CharError(f"{folder}: crossings {t_first:.4g} s and {t_last:.4g} s give no period")
    return period * 1e9


# --- both views --------------------------------------------------------------

def calibrate(corner_name, extracted=ROOT / "build" / "extracted", work=ROOT / "build" / "ring",
              stages=STAGES):
    corners = load_corners()
    if corner_name not in corners:
        raise CharError(f"corner {corner_name} is not one of {', '.join(corners)}")
    corner = corners[corner_name]
    netlist = (Path(extracted) / f"{ring.INVERTER[0]}.spice").resolve()
    if not netlist.is_file():
        raise CharError(f"extracted netlist {netlist} not found")

    # The extracted cell holds its own wiring, so neither view adds wire.
    library = ring.read(ring.corner_library(corner_name))
    predicted = ring.predict(library, ring.inverter_ring(stages), wire_pf=0.0).period

    folder = Path(work) / corner_name
    simulated = simulate(netlist, corner, stages, WINDOW * predicted, folder)
    return Calibration(corner_name, simulated, predicted, folder)


# --- judgement ---------------------------------------------------------------

def judge(results, listed):
    """Corners past the share and not listed, and listed corners that no longer miss."""
    missing = {result.corner for result in results if not abs(result.error_pct) <= SHARE_PCT}
    unlisted = sorted(corner for corner in missing if corner not in listed)
    stale = sorted(corner for corner in listed if corner not in missing)
    return unlisted, stale


# --- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="bf_inv_1 ring period, ngspice against Liberty")
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "ring"))
    parser.add_argument("--stages", type=int, default=STAGES)
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    names = args.corners or list(load_corners())
    try:
        listed = listed_misses(args.pending, ROW)
        results = [calibrate(name, args.extracted, args.work, args.stages) for name in names]
    except (CharError, ring.RingError) as error:
        sys.exit(f"ring calibration failed: {error}")
    print(f"{args.stages}-stage {ring.INVERTER[0]} ring, error = (Liberty - ngspice) / ngspice, "
          f"limit {SHARE_PCT:g} %")
    print(f"{'corner':8}{'ngspice_ns':>12}{'liberty_ns':>12}{'error_pct':>11}  result")
    for result in results:
        verdict = "pass" if abs(result.error_pct) <= SHARE_PCT else (
            "listed" if result.corner in listed else "FAIL")
        print(f"{result.corner:8}{result.simulated:12.5f}{result.predicted:12.5f}{result.error_pct:+11.2f}"
              f"  {verdict}")
    if args.corners:
        listed = {corner: reason for corner, reason in listed.items() if corner in names}
    unlisted, stale = judge(results, listed)
    for corner in stale:
        print(f"pending row {ROW}{corner} lists no miss: remove the row")
    if unlisted or stale:
        sys.exit(1)


if __name__ == "__main__":
    main()
