# ----------------------------------------------------------------------------
# figures.py  figures printed by the mux4 spread bench
# ----------------------------------------------------------------------------

import math
import re

PATHS = ("i0", "i1", "i2", "i3")
EDGES = ("rise", "fall")
DELAYS = tuple(f"d_{path}_{edge}" for path in PATHS for edge in EDGES)
SPREADS = ("spread_rise_pct", "spread_fall_pct", "spread_pct")
FAILING_SPREAD = 1000.0

# The bench echoes its figures with six significant digits, which leaves a
# spread worked out again from the printed delays up to 0.001 % off.
AGREEMENT_PCT = 2e-3

LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class FigureError(Exception):
    pass


def spread(delays):
    """Largest minus smallest over mean, in %, of each edge's four delays, and the larger."""
    found = {}
    for edge in EDGES:
        values = [delays[f"d_{path}_{edge}"] for path in PATHS]
        found[f"spread_{edge}_pct"] = 100 * (max(values) - min(values)) / (sum(values) / len(values))
    found["spread_pct"] = max(found["spread_rise_pct"], found["spread_fall_pct"])
    return found


def parse(text, where="bench output"):
    """The eight delays and three spreads of one run, checked against each other.

    A missing or repeated figure, a value that is not a number, a path without
    an edge and a spread that disagrees with its delays all raise FigureError.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1].lower() not in DELAYS + SPREADS:
            continue
        name, value = match[1].lower(), match[2]
        if name in found:
            raise FigureError(f"{where}: {name} printed twice")
        if not NUMBER.fullmatch(value):
            raise FigureError(f"{where}: unparsed line {line.strip()!r}")
        found[name] = float(value)

    missing = [name for name in DELAYS + SPREADS if name not in found]
    if missing:
        raise FigureError(f"{where}: no {', '.join(missing)}")

    # path edges
    edgeless = [name for name in DELAYS if not found[name] > 0]
    if edgeless:
        raise FigureError(f"{where}: no output edge on {', '.join(edgeless)}, spread {found['spread_pct']:g} %")
    if found["spread_pct"] >= FAILING_SPREAD:
        raise FigureError(f"{where}: failing spread {found['spread_pct']:g} % with every edge present (a wrong level)")

    # second calculation
    for name, value in spread(found).items():
        if not math.isclose(found[name], value, rel_tol=1e-4, abs_tol=AGREEMENT_PCT):
            raise FigureError(f"{where}: {name} printed {found[name]:g} against {value:g} from the delays")
    return found
