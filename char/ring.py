# ----------------------------------------------------------------------------
# ring.py  Liberty prediction of a ring period
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from char import libparse
from char.decks import CharError, load_corners
from char.libparse import LibertyError
from char.liberty import library_name

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = ROOT / "lib"

INVERTER    = ("bf_inv_1", "A", "Y")
START_SLEW  = 0.02      # ns, every stage output before the first pass
TOLERANCE   = 1e-5      # ns, largest slew change of a settled pass
PASSES      = 50        # passes around the loop before giving up

SENSES = {"negative_unate": True, "positive_unate": False}
OTHER = {"rise": "fall", "fall": "rise"}


class RingError(Exception):
    pass


# --- library -----------------------------------------------------------------

def read(path):
    """Parsed Liberty library, with the file named in any error."""
    try:
        return libparse.read(path)
    except LibertyError as error:
        message = str(error)
        raise RingError(message if str(path) in message else f"{path}: {message}") from None


# --- arcs and pins -----------------------------------------------------------

@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    inverting: bool
    tables: dict


@dataclass
class Stage:
    cell: str
    pin: str
    output: str
    inverting: bool
    load: dict = field(default_factory=dict)
    input_slew: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)


@dataclass
class Prediction:
    period: float
    passes: int
    stages: list


def cell_group(library, cell):
    found = library.find("cell", cell)
    if len(found) != 1:
        name = library.args[0] if library.args else "without a name"
        raise RingError(f"library {name} holds {len(found)} cells named {cell}")
    return found[0]


def pin_group(library, cell, pin):
    found = cell_group(library, cell).find("pin", pin)
    if len(found) != 1:
        raise RingError(f"cell {cell} holds {len(found)} pins named {pin}")
    return found[0]


def read_arc(library, cell, pin, output):
    timings = [timing for timing in pin_group(library, cell, output).find("timing")
               if timing.attributes.get("related_pin") == pin]
    if len(timings) != 1:
        raise RingError(f"cell {cell} holds {len(timings)} timing arcs from {pin} to {output}")
    sense = timings[0].attributes.get("timing_sense")
    if sense not in SENSES:
        raise RingError(f"arc {cell} {pin} to {output} has timing_sense {sense}, "
                        "which is neither positive_unate nor negative_unate")
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        try:
            tables[kind] = libparse.timing_table(library, cell, output, pin, kind)
        except LibertyError as error:
            raise RingError(f"arc {cell} {pin} to {output}: {error}") from None
    return Arc(cell, pin, output, SENSES[sense], tables)


def pin_capacitance(library, cell, pin, edge):
    """Edge capacitance of an input pin in pF, or its plain capacitance."""
    attributes = pin_group(library, cell, pin).attributes
    for name in (f"{edge}_capacitance", "capacitance"):
        if name in attributes:
            try:
                value = float(attributes[name])
            except ValueError:
                raise RingError(f"{cell} pin {pin} {name} is not a number: "
                                f"{attributes[name]!r}") from None
            if not value >= 0:
                raise RingError(f"{cell} pin {pin} {name} is {value}")
            return value
    raise RingError(f"{cell} pin {pin} has no {edge}_capacitance and no capacitance")


def own_capacitance(library, cell, output, edge):
    """An output's own pin capacitance in pF, which a timer adds to its net, else zero.

    Only three-state outputs carry one in this library.
    """
    attributes = pin_group(library, cell, output).attributes
    if not {"rise_capacitance", "fall_capacitance", "capacitance"} & set(attributes):
        return 0.0
    return pin_capacitance(library, cell, output, edge)


# --- prediction --------------------------------------------------------------

def look_up(arc, kind, slew, load):
    value = arc.tables[kind].lookup(slew, load)
    if not (math.isfinite(value) and value > 0):
        raise RingError(f"{arc.cell} {arc.pin} to {arc.output} {kind} is {value:.4g} ns "
                        f"at {slew:.4g} ns slew and {load:.4g} pF")
    return value


def predict(library, stages, wire_pf=0.0, passes=PASSES):
    """Period in ns of a loop of (cell, input pin, output pin) stages."""
    if not stages:
        raise RingError("a ring needs at least one stage")
    if passes < 1:
        raise RingError(f"{passes} passes around the ring")
    arcs = [read_arc(library, cell, pin, output) for cell, pin, output in stages]
    inversions = sum(arc.inverting for arc in arcs)
    if inversions % 2 == 0:
        raise RingError(f"a ring of {len(arcs)} stages with {inversions} inverting stages "
                        "holds an even count of inversions and has no period")

    # loads from the next stage's input pin, and a three-state output's own
    count = len(arcs)
    result = [Stage(arc.cell, arc.pin, arc.output, arc.inverting) for arc in arcs]
    for position, stage in enumerate(result):
        following = arcs[(position + 1) % count]
        for edge in ("rise", "fall"):
            capacitance = pin_capacitance(library, following.cell, following.pin, edge)
            own = own_capacitance(library, stage.cell, stage.output, edge)
            stage.load[edge] = capacitance + own + wire_pf
        stage.transition = {"rise": START_SLEW, "fall": START_SLEW}

    def update(position, slews=True):
        stage, arc = result[position], arcs[position]
        before = result[position - 1].transition
        change = 0.0
        for edge in ("rise", "fall"):
            # an inverting stage's rising output follows a falling input
            cause = OTHER[edge] if arc.inverting else edge
            slew = before[cause]
            stage.input_slew[edge] = slew
            stage.delay[edge] = look_up(arc, f"cell_{edge}", slew, stage.load[edge])
            if slews:
                transition = look_up(arc, f"{edge}_transition", slew, stage.load[edge])
                change = max(change, abs(transition - stage.transition[edge]))
                stage.transition[edge] = transition
        return change

    # slews around the loop
    for completed in range(1, passes + 1):
        change = max(update(position) for position in range(count))
        if change < TOLERANCE:
            break
    else:
        raise RingError(f"slews did not settle in {passes} passes around the ring "
                        f"(last change {change * 1e3:.4g} ps)")

    # delays at the settled slews, which stay as they are
    for position in range(count):
        update(position, slews=False)
    period = sum(stage.delay["rise"] + stage.delay["fall"] for stage in result)
    return Prediction(period, completed, result)


def inverter_ring(count, stage=INVERTER):
    return [stage] * count


def corner_library(name):
    corners = load_corners()
    if name not in corners:
        raise RingError(f"corner {name} is not one of {', '.join(corners)}")
    return LIBRARIES / f"{library_name(corners[name])}.lib"


# --- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty period of a ring of bf_inv_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stages", type=int, default=5)
    parser.add_argument("--wire-pf", type=float, default=0.0, help="wire capacitance a stage")
    parser.add_argument("--lib", help="Liberty file in place of the corner's committed one")
    args = parser.parse_args(argv)
    try:
        path = Path(args.lib) if args.lib else corner_library(args.corner)
        prediction = predict(read(path), inverter_ring(args.stages), args.wire_pf)
    except (RingError, CharError) as error:
        sys.exit(f"ring prediction failed: {error}")
    print(f"library     {path}")
    print(f"ring        {args.stages} x {INVERTER[0]}, {args.wire_pf:g} pF wire a stage")
    print(f"passes      {prediction.passes}")
    print(f"period_ns   {prediction.period:.6g}")


if __name__ == "__main__":
    main()
