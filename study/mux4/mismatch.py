# ----------------------------------------------------------------------------
# mismatch.py  mux4 path spread over seeded mismatch samples
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent

if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import figures  # noqa: E402
import run  # noqa: E402

EXTRACTED = run.ROOT / "build" / "extracted" / "bf_mux4.spice"
SCHEMATIC = run.ROOT / "cells" / "bf_mux4.spice"
SAMPLES = 50

# Below 20 samples the sample sigma is off by more than about 16 % (one
# standard error), too loose for a figure that the datasheet quotes.
MINIMUM_SAMPLES = 20


SPREAD_LIMIT_PCT = 5.0     # the specification's limit on the nominal spread, counted here, not judged


def default_netlist():
    return EXTRACTED if EXTRACTED.is_file() else SCHEMATIC


def summary(spreads):
    """Mean, sample sigma and largest of {seed: spread_pct}, with the seed of the largest."""
    if len(spreads) < MINIMUM_SAMPLES:
        raise run.StudyError(f"{len(spreads)} samples, fewer than the {MINIMUM_SAMPLES} needed")
    values = list(spreads.values())
    if not all(math.isfinite(value) for value in values):
        raise run.StudyError("a sample's spread is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(spreads, key=lambda seed: (spreads[seed], -seed))
    return {"samples": len(values), "mean": mean, "sigma": sigma, "largest": spreads[worst], "largest_seed": worst}


def sample(work, netlist, corner, seed, params=()):
    """spread_pct of one run; seed None is the run without mismatch."""
    folder = work / (f"seed_{seed}" if seed is not None else "nominal")
    result = run.simulate(folder, [netlist], run.BENCH, corner, params, seed=seed).check()
    return figures.parse(result.stdout, str(folder))["spread_pct"]


def spreads(work, netlist, corner, samples, jobs, params=()):
    """{seed: spread_pct} for seeds 1 to samples."""
    if samples < MINIMUM_SAMPLES:
        raise run.StudyError(f"{samples} samples asked for, fewer than the {MINIMUM_SAMPLES} needed")
    seeds = range(1, samples + 1)
    with ThreadPoolExecutor(jobs) as pool:
        found = pool.map(lambda seed: sample(work, netlist, corner, seed, params), seeds)
        return dict(zip(seeds, found))


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of the mux4 bench over mismatch samples, seeds 1 to N")
    parser.add_argument("--netlist", help="bf_mux4 netlist; the extracted one if it exists, else the schematic")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", default="tt", choices=list(run.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(run.ROOT / "build" / "study" / "mux4" / "mismatch"))
    parser.add_argument("--out", help="summary file for the datasheet, written with the figures")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve() if args.netlist else default_netlist()

    try:
        if not netlist.is_file():
            raise run.StudyError(f"{netlist} not found")
        work = Path(args.work) / args.corner
        drawn = spreads(work, netlist, args.corner, args.samples, args.jobs)
        found = summary(drawn)
        nominal = sample(work, netlist, args.corner, None)
    except (run.StudyError, figures.FigureError) as error:
        print(f"mux4 mismatch: {error}", file=sys.stderr)
        return 1

    print(f"netlist        {netlist}")
    print(f"corner         {args.corner} ({run.CORNERS[args.corner][0]}_mismatch)")
    print(f"samples        {found['samples']}, seeds 1 to {args.samples}")
    print(f"nominal        {nominal:.4f} %")
    print(f"mean           {found['mean']:.4f} %")
    print(f"sigma          {found['sigma']:.4f} %")
    print(f"largest        {found['largest']:.4f} % (seed {found['largest_seed']})")
    if args.out:
        record = {"generator": "study/mux4/mismatch.py", "netlist": netlist.name, "corner": args.corner,
                  "seeds": [1, args.samples], "nominal_pct": round(nominal, 4),
                  "over_limit": sum(value > SPREAD_LIMIT_PCT for value in drawn.values()),
                  **{key: (round(value, 4) if isinstance(value, float) else value) for key, value in found.items()}}
        Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
