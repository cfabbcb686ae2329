# benchfabric

benchfabric is a library of pitch-matched slice cells for the IHP SG13G2 process, drawn for the 1.2 V sg13_lv devices, with the test structures of a shuttle die that measures how well configuration and routing cells hold matched delays in a digit-serial reconfigurable fabric. Every cell is generated from Python (gdstk) on one slice template, and judged by the sign-off command.

## 1. Set-up and use

The whole set-up on a fresh machine is one of two commands, run from the repository root.

| Command | Does |
|---|---|
| `make` | installs the Python requirements into `.venv`, draws every cell, writes its LEF, extracts it, characterises it at tt and ss, places and routes the slice block and runs sign-off |
| `make test` | the unit tests, the check of the Liberty tables between grid points, the ring calibration, the limits against the kit's cells, the path check, the bit-line check, the three-state disable check, then the same sign-off |

The following tools must be installed on the machine and are not installed by the Makefile: the `signoff` command, KLayout, Magic, Netgen, ngspice, OpenROAD, OpenSTA (`sta`), Icarus Verilog, Python 3.11 and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`).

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
| Characterisation datasheet | `doc/characterisation.rst` | `char/datasheet.py` from the cell table, the cost record of the last characterisation and the pin capacitance study (`study/pincap/results.json`, written by `python study/pincap/run.py`) |
| Routed block | `build/block/slice_demo.def`, `build/block/slice_demo.gds` (not committed) | `block/slice_demo.v`, placed and routed by `block/pnr.tcl` in OpenROAD and merged with the cells' GDS by `block/merge.py` (`make block`) |
| Layout pictures | `doc/pictures/CELL.png`, `doc/layout_comparison.rst` | `layout/render.py` from the built GDS and the kit's GDS (`make pictures`) |

After a deliberate change, `make views` copies the rebuilt LEF, Liberty and Verilog over the committed files and rewrites the kit comparison. Sign-off compares the committed views with the rebuilt ones on every run.

## 3. Characterisation

`char/cells.toml` names each cell's arcs and the table index. One ngspice process runs every point of one arc at one corner, single-threaded, and a pool of one worker a core runs the arcs, each in its own folder under `build/char`. Delays are taken at 50 % and slews from 20 % to 80 % of the supply, with a linear input ramp. Pin capacitance is the charge over swing under a ramp, and leakage is read for every input state. The tables of a three-state output are indexed by the total load on the pin, its own capacitance included, as a timer adds it.

`char/midpoints.py` compares each delay and transition table with ngspice halfway between grid points (`make midpoints`). `char/calibration.py` compares the period of a five-stage bf_inv_1 ring in ngspice with the period that `char/ring.py` predicts from the Liberty tables (`make calibration`), and fails past its 2.5 % share of the ring budget unless the corner stands on the pending list. `char/paths.py` times the mixed paths of `char/paths.toml`, which cover every cell with arcs, in OpenSTA with the Liberty and in ngspice on the extracted cells, and holds each path delay within 5 % at tt and ss (`make paths`). `char/bithold.py` searches the setup, hold and pulse width that bf_cfgbit needs with its inputs driven as the routed block drives them, at the data and enable slews of `char/bithold.toml`, between the points of its constraint tables and past their 1.1 ns end, and holds each within 5 % or 2 ps of the Liberty's setup, hold or pulse width, read as a timer reads it, at tt and ss (`make bithold`). An edge past the max_transition of WL or BL is reported as refused, because a timer reports it as a slew violation. `char/disable.py` times the three-state disable of each cell of `char/disable.toml` by the method of section 4 of the characterisation datasheet, on two copies that share only their inputs, from a deck written apart from the characterisation's, and holds it within 5 % or 2 ps of the Liberty at tt and ss (`make disable`). `make kitcheck` holds the delay and input capacitance of every cell at the kit comparison's common point to its limit against the nearest sg13g2_stdcell cell (`char/compare.py --check`). After one cell changes, `python -m char.characterise CELL --update` characterises it alone into the existing results. Each run also records the ngspice processor time of every cell in `build/char/cost.json`, from which the characterisation datasheet models the cost of the planned library against its budget.

The benches in `benches/` are plain ngspice decks that sign-off runs at tt and ss on the extracted cells: the delay-line ratio (`dlyasym.sp`), the retention, write, read-disturb and kick of the configuration bit (`cfgbit.sp`, `cfgwrite.sp`, `cfgread.sp`, `cfgkick.sp`), and the delay spread of the routing mux's four paths (`mux4.sp`). Their limits and reasons are in `signoff/slices.toml`. `python study/cfgbit/run.py` runs the bit benches on the two candidate circuits of the design review, `python study/mux4/run.py` simulates the mux forms, and `python study/mux4/mismatch.py --out study/mux4/mismatch.json` writes the spread over mismatch samples that the characterisation datasheet prints.

## 4. Routed block

`make block` places and routes `block/slice_demo.v`, one 4-bit digit slice that uses every row cell, in plain OpenROAD with a fixed seed and two threads (`block/pnr.tcl`). `block/check.py` requires every row cell of `signoff/slices.toml` in the netlist and in the routed DEF, and the template's track pitches and offsets in the script. KLayout merges the DEF with the cells' GDS of the same build (`block/merge.py`), and the routed check of sign-off judges the result in the kit's DRC and LVS.

The slice template and the design review are documented under `doc/`.
