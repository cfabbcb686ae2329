# ----------------------------------------------------------------------------
# run.py  configuration bit candidates on the bit benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CANDIDATES = {"keeper": ROOT / "cells" / "bf_cfgbit.spice", "ratioed": HERE / "ratioed.spice"}
BENCHES = ["cfgbit", "cfgwrite", "cfgread", "cfgkick"]
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125),
           "sf": ("mos_sf", 1.08, 125), "fs": ("mos_fs", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}
DRIVERS = [ROOT / "cells" / "bf_buf_1.spice"]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def simulate(folder, netlists, deck, corner, params=(), seed=None):
    """Figures a deck prints at a corner, with the cells taken from netlists;
    a seed draws one mismatch sample of the corner."""
    section, vdd, temp = CORNERS[corner]
    if seed is not None:
        section += "_mismatch"
        params = [*params, ".param mm_ok=1"]
    spiceinit = PDK_ROOT / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    # rndseed in .spiceinit leaves the generator of agauss alone, so a sample did not repeat
    seeding = [f".option seed={seed}"] if seed is not None else []
    lines = [f"* {deck.stem} at {corner}", f".lib cornerMOSlv.lib {section}", *seeding, f".temp {temp}",
             *(f'.include "{netlist}"' for netlist in netlists),
             f'.include "{deck}"', f".param vdd={vdd}", *params, ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": KIT, "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.split("\n"):
        match = VALUE.match(line)
        if match and re.fullmatch(r"[-+0-9.eE]+", match[2]):
            figures[match[1].lower()] = float(match[2])
    if done.returncode:
        figures["error"] = done.returncode
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the bit benches on each candidate")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "cfgbit"))
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES))
    parser.add_argument("--corners", nargs="*", default=["tt", "ss"])
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples at each corner, seeds 1 to N")
    parser.add_argument("--keeper-width", type=float,
                        help="draw the weak keeper of the ratioed bit this wide, in um")
    args = parser.parse_args(argv)
    work = Path(args.work)
    candidates = dict(CANDIDATES)
    if args.keeper_width:
        # the margin of the ratioed write: the keeper widened until the write fails
        work = work / f"keeper_{args.keeper_width:g}"
        work.mkdir(parents=True, exist_ok=True)
        text = candidates["ratioed"].read_text()
        for device in ("XNK", "XPK"):
            line = next(line for line in text.split("\n") if line.startswith(device + " "))
            text = text.replace(line, line.replace("w=0.15u", f"w={args.keeper_width:g}u"))
        candidates["ratioed"] = work / "ratioed.spice"
        candidates["ratioed"].write_text(text)
    seeds = list(range(1, args.samples + 1)) or [None]
    jobs = [(name, bench, corner, seed) for name in args.candidates for bench in args.benches
            for corner in args.corners for seed in seeds]

    def one(job):
        name, bench, corner, seed = job
        folder = work / name / bench / (corner if seed is None else f"{corner}_{seed}")
        return job, simulate(folder, [candidates[name], *DRIVERS], ROOT / "benches" / f"{bench}.sp",
                             corner, seed=seed)

    failed = False
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        for (name, bench, corner, seed), figures in pool.map(one, jobs):
            failed |= "error" in figures or not figures
            text = "  ".join(f"{key} {value:.4g}" for key, value in sorted(figures.items()))
            sample = "" if seed is None else f" seed {seed}"
            print(f"{name:8s} {bench:9s} {corner}{sample}  {text}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
