# ----------------------------------------------------------------------------
# run.py  routing mux forms on delay, spread and area
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import figures  # noqa: E402

KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BENCH = ROOT / "benches" / "mux4.sp"
SELECT = HERE / "select.sp"
FORMS = {"tree": HERE / "tree.spice", "bf_mux4": ROOT / "cells" / "bf_mux4.spice", "onehot": HERE / "onehot.spice"}
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}
SELECT_DELAYS = ("d_s0_rise", "d_s0_fall", "d_s1_rise", "d_s1_fall")
SOURCE_OHMS = (1, 3000, 10000)

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"undefined parameter|could not find|unknown subckt|too (few|many) parameters|warning from checkvalid", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|meas\s+\w+\s+(\w+)\s.*failed!)", re.I)
DEVICE = re.compile(r"^X\S*\s+(?:\S+\s+){4}(sg13_lv_nmos|sg13_lv_pmos)\b(.*)$", re.I)
WIDTH = re.compile(r"\bw\s*=\s*([0-9.]+)u", re.I)
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)

# --- area estimate -------------------------------------------------------------
# Cell width is fitted against device columns (the larger of the n and p device
# counts) over drawn row cells at minimum width. bf_dlyasym is left out because
# its stages sit on five islands and it is wider than its columns need.

REFERENCE_CELLS = ("bf_inv_1", "bf_buf_1", "bf_nand2_1", "bf_tbuf", "bf_cfgbit")
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78


class StudyError(Exception):
    pass


@dataclasses.dataclass
class Run:
    returncode: int
    stdout: str
    errors: list
    missed: list
    folder: Path

    def check(self):
        if self.returncode:
            raise StudyError(f"ngspice exit code {self.returncode}; see {self.folder}/run.log")
        if self.errors:
            raise StudyError(f"ngspice errors {self.errors[:2]}; see {self.folder}/run.log")
        if self.missed:
            raise StudyError(f"measures found no edge: {', '.join(self.missed)}; see {self.folder}/run.log")
        return self


# --- one ngspice run -------------------------------------------------------------

def simulate(folder, netlists, deck, corner, params=(), seed=None):
    """One run of deck at corner on the cells in netlists; a seed draws one mismatch sample."""
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    spiceinit = PDK_ROOT / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"the kit's start-up file {spiceinit} is missing")
    section, vdd, temp = CORNERS[corner]
    seeding = []
    if seed is not None:
        section += "_mismatch"
        params = [*params, ".param mm_ok=1"]

        # ngspice 45 draws agauss from a generator that set rndseed in
        # .spiceinit leaves alone, so one seed gave a different sample each run.
        # The seed option in the deck repeats.
        seeding = [f".option seed={seed}"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    lines = [f"* {Path(deck).stem} at {corner}", f".lib cornerMOSlv.lib {section}", *seeding, f".temp {temp}",
             *(f'.include "{netlist}"' for netlist in netlists),
             f'.include "{deck}"', f".param vdd={vdd}", *params, ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))

    environment = os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": KIT, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)

    lines = (done.stdout + "\n" + done.stderr).split("\n")
    missed = sorted({(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, lines) if match})
    errors = [line.strip() for line in lines if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    return Run(done.returncode, done.stdout, errors, missed, folder)


def select_delays(text, where):
    found = {}
    for line in text.splitlines():
        match = figures.LINE.match(line)
        if match and match[1].lower() in SELECT_DELAYS:
            if not figures.NUMBER.fullmatch(match[2]):
                raise StudyError(f"{where}: unparsed line {line.strip()!r}")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in SELECT_DELAYS if not found.get(name, 0) > 0]
    if missing:
        raise StudyError(f"{where}: no select delay {', '.join(missing)}")
    return found


# --- devices and area ------------------------------------------------------------

def devices(netlist):
    """(n count, p count, total gate width in um) of the lv devices in a netlist."""
    counts = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    width = 0.0
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        counts[match[1].lower()] += 1
        found = WIDTH.search(match[2])
        if not found:
            raise StudyError(f"{netlist}: device without a width: {line.strip()!r}")
        width += float(found[1])
    if not any(counts.values()):
        raise StudyError(f"{netlist}: no sg13_lv devices")
    return counts["sg13_lv_nmos"], counts["sg13_lv_pmos"], width


def width_fit(cells=REFERENCE_CELLS):
    """Least-squares (intercept, slope) in um of drawn width against device columns."""
    points = []
    for cell in cells:
        lef = ROOT / "lef" / f"{cell}.lef"
        size = SIZE.search(lef.read_text()) if lef.is_file() else None
        if not size:
            raise StudyError(f"no SIZE in {lef}")
        n, p, _ = devices(ROOT / "cells" / f"{cell}.spice")
        points.append((max(n, p), float(size[1])))
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return mean_y - slope * mean_x, slope


def area_estimate(netlist, fit):
    intercept, slope = fit
    n, p, _ = devices(netlist)
    sites = -(-(intercept + slope * max(n, p)) // SITE_WIDTH)
    return sites * SITE_WIDTH * ROW_HEIGHT


# --- study ---------------------------------------------------------------------

def study(work, forms, corners, jobs):
    """Bench and select figures of each form at each corner, and the tt spread
    against the source resistance of the select lines."""
    runs = [(form, corner, deck, SOURCE_OHMS[0]) for form in forms for corner in corners
            for deck in ("bench", "select")]
    if "tt" in corners:
        runs += [(form, "tt", "bench", ohms) for form in forms for ohms in SOURCE_OHMS[1:]]

    def one(job):
        form, corner, deck, ohms = job
        folder = work / form / corner / (deck if ohms == SOURCE_OHMS[0] else f"{deck}_{ohms}")
        params = [f".param r_select={ohms}"] if deck == "bench" else []
        result = simulate(folder, [FORMS[form]], BENCH if deck == "bench" else SELECT, corner, params).check()
        if deck == "bench":
            return job, figures.parse(result.stdout, str(folder))
        return job, select_delays(result.stdout, str(folder))

    results, sources = {}, {}
    with ThreadPoolExecutor(jobs) as pool:
        for (form, corner, deck, ohms), found in pool.map(one, runs):
            if ohms == SOURCE_OHMS[0]:
                results.setdefault((form, corner), {}).update(found)
            if deck == "bench" and corner == "tt":
                sources[(form, ohms)] = found["spread_pct"]
    return results, sources


def table(results, forms, corners, fit):
    header = (f"{'form':9s} {'corner':6s} {'devices':>7s} {'gate w':>7s} {'area':>6s}  "
              + " ".join(f"{name[2:]:>8s}" for name in figures.DELAYS)
              + f" {'rise %':>7s} {'fall %':>7s} {'spread %':>8s} {'S to Z':>7s}")
    lines = [header, "-" * len(header)]
    for form in forms:
        n, p, width = devices(FORMS[form])
        area = area_estimate(FORMS[form], fit)
        for corner in corners:
            found = results[(form, corner)]
            select = max(found[name] for name in SELECT_DELAYS)
            lines.append(f"{form:9s} {corner:6s} {n + p:7d} {width:7.2f} {area:6.1f}  "
                         + " ".join(f"{found[name]:8.2f}" for name in figures.DELAYS)
                         + f" {found['spread_rise_pct']:7.3f} {found['spread_fall_pct']:7.3f}"
                         + f" {found['spread_pct']:8.3f} {select:7.2f}")
    return "\n".join(lines)


def source_table(sources, forms):
    header = f"{'form':9s}" + "".join(f"{ohms:>10d}" for ohms in SOURCE_OHMS)
    lines = [header, "-" * len(header)]
    for form in forms:
        lines.append(f"{form:9s}" + "".join(f"{sources[(form, ohms)]:10.3f}" for ohms in SOURCE_OHMS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate the tree and one-hot mux forms on the schematic")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "mux4"))
    parser.add_argument("--forms", nargs="*", default=list(FORMS), choices=list(FORMS))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        fit = width_fit()
        results, sources = study(Path(args.work), args.forms, args.corners, args.jobs)
    except (StudyError, figures.FigureError) as error:
        print(f"mux4 study: {error}", file=sys.stderr)
        return 1

    print(table(results, args.forms, args.corners, fit))
    print()
    print("Delays and S to Z (the slowest of S0 and S1, both edges) in ps, at 20 ps slew and 5 fF on Z.")
    print(f"Area in um2: width {fit[0]:.3f} + {fit[1]:.3f} um a device column, fitted to "
          f"{', '.join(REFERENCE_CELLS)}, rounded up to whole {SITE_WIDTH} um sites, {ROW_HEIGHT} um row.")
    if sources:
        print()
        print(source_table(sources, args.forms))
        print()
        print("Spread in % at tt against the source resistance of S0 and S1 in ohms.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
