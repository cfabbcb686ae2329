# benchfabric

benchfabric is a library of pitch-matched slice cells for the IHP SG13G2 process, drawn for the 1.2 V sg13_lv devices, with the test structures of a shuttle die that measures how well configuration and routing cells hold matched delays in a digit-serial reconfigurable fabric. Every cell is generated from Python (gdstk) on one slice template, and judged by the sign-off command.

## 1. Set-up and use

The whole set-up on a fresh machine is one of two commands, run from the repository root.

| Command | Does |
|---|---|
| `make` | installs the Python requirements into `.venv`, draws every cell, writes its LEF, extracts it and runs sign-off |
| `make test` | the unit tests, then the same sign-off |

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

After a deliberate layout change, `make views` copies the rebuilt LEF over the committed files. Sign-off compares the two on every run.

The slice template and the design review are documented under `doc/`.
