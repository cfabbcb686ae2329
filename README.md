# benchfabric

benchfabric is a library of pitch-matched slice cells for the IHP SG13G2 process, drawn for the 1.2 V sg13_lv devices, with the test structures of a shuttle die that measures how well configuration and routing cells hold matched delays in a digit-serial reconfigurable fabric. Every cell is generated from Python (gdstk) on one slice template, and judged by the sign-off command.

## 1. Set-up and use

The whole set-up on a fresh machine is one of two commands, run from the repository root.

| Command | Does |
|---|---|
| `make` | installs the Python requirements into `.venv`, draws every cell, writes its LEF, extracts it, characterises it at tt and ss and runs sign-off |
| `make test` | the unit tests, the check of the Liberty tables between grid points, the ring calibration, the limits against the kit's cells, then the same sign-off |

The following tools must be installed on the machine and are not installed by the Makefile: the `signoff` command, KLayout, Magic, Netgen, ngspice, Python 3.11 and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`).

`signoff` is the project's sign-off. It is configured in `signoff/slices.toml`, which includes the specification's limits in `signoff/slices.limits.toml` (a locked copy, never edited here). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure stands on the pending list, `signoff/pending`, which CI prints. That list also names every cell, structure, fault and report of the specification that is not built yet.

## 2. Layout

The table below lists where each view of a cell lives.

| View | File | Source |
|---|---|---|
| Layout | `build/gds/CELL.gds` (not committed) | `layout/cells/` on `tech/template.toml` |
| Schematic | `cells/CELL.spice` | written apart from the layout |
| Verilog | `cells/CELL.v` | written apart from the layout |
| LEF | `lef/CELL.lef`, `lef/bf_site.lef` | `layout/lef.py` from the drawn pins and metal |
| Extracted netlist | `build/extracted/CELL.spice` (not committed) | `signoff extract` |
| Liberty | `lib/bf_slices_tt_1p20V_25C.lib`, `lib/bf_slices_ss_1p08V_125C.lib` | `char/characterise.py` (jobs), `char/decks.py` and `char/sequential.py` (ngspice decks and their parsers) and `char/liberty.py`, from the extracted netlists |
| Specify delays | the `specify` block of `cells/CELL.v` | `char/verilog.py` from the tt Liberty |
| Kit comparison | `doc/kit_comparison.rst` | `char/compare.py` from both Liberty files and both LEFs |
| Characterisation datasheet | `doc/characterisation.rst` | `char/datasheet.py` from the cell table and the cost record of the last characterisation |
| Layout pictures | `doc/pictures/CELL.png`, `doc/layout_comparison.rst` | `layout/render.py` from the built GDS and the kit's GDS (`make pictures`) |

After a deliberate change, `make views` copies the rebuilt LEF, Liberty and Verilog over the committed files and rewrites the kit comparison. Sign-off compares the committed views with the rebuilt ones on every run.

## 3. Characterisation

`char/cells.toml` names each cell's arcs and the table index. One ngspice process runs every point of one arc at one corner, single-threaded, and a pool of one worker a core runs the arcs, each in its own folder under `build/char`. Delays are taken at 50 % and slews from 20 % to 80 % of the supply, with a linear input ramp. Pin capacitance is the charge over swing under a ramp, and leakage is read for every input state.

`char/midpoints.py` compares each delay and transition table with ngspice halfway between grid points (`make midpoints`). `char/calibration.py` compares the period of a five-stage bf_inv_1 ring in ngspice with the period that `char/ring.py` predicts from the Liberty tables (`make calibration`). `make kitcheck` holds the delay and input capacitance of every cell at the kit comparison's common point to its limit against the nearest sg13g2_stdcell cell (`char/compare.py --check`). After one cell changes, `python -m char.characterise CELL --update` characterises it alone into the existing results. Each run also records the ngspice processor time of every cell in `build/char/cost.json`, from which the characterisation datasheet models the cost of the planned library against its budget.

The benches in `benches/` are plain ngspice decks that sign-off runs at tt and ss on the extracted cells: the delay-line ratio (`dlyasym.sp`), and the retention, write, read-disturb and kick of the configuration bit (`cfgbit.sp`, `cfgwrite.sp`, `cfgread.sp`, `cfgkick.sp`). Their limits and reasons are in `signoff/slices.toml`. `python study/cfgbit/run.py` runs the bit benches on the two candidate circuits of the design review.

The slice template and the design review are documented under `doc/`.
