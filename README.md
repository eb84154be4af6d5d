# rfcells

rfcells is a library of IHP SG13G2 layout primitives and an array compiler. One cell description in `designs/` becomes a GDS, the SPICE netlist that LVS holds it to, and later a LEF. Its first customer is a 2.4 GHz cascode LNA at 1.2 V. The library holds the kit module, the multi-finger device, the guard ring, the current mirror, the interdigitated and common-centroid pairs, the resistor row, the MIM array, the description reader, a first tiler, the netlister and the layout check, with their test cells held by signoff.

`doc/descriptions.rst` explains how to describe a cell, and `doc/library.rst` how the primitives are drawn.

## Commands

On a fresh machine of the project's kind, with `PDK_ROOT` pointing at the process kits:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from its description and runs `signoff run` on each configuration in `signoff/` |
| `make layout-check` | builds every layout and checks its guard rings, end dummies and common-centroid gates with the project's own layout check |
| `make check` | the test command, which builds everything from source, runs pytest, runs the layout check and runs `signoff run` whole on every configuration |

`make layout-check` and `make check` create the Python environment in `.venv` on first use, with the versions pinned in `pyproject.toml`. `make`, `patch` and `git` come from Debian, and `.ci/run` installs them before it calls `make check`. The LNA has no description yet, so `make` signs off the library's test cells only.

## Tools

The project needs these tools on `PATH`. We don't ship or install them.

| tool | used for |
|---|---|
| `klayout` | runs the layout code (`klayout -zz -r tools/build_cell.py`), where the kit's SG13_dev PCells are registered |
| `ngspice` | the benches and the hand checks in the tests |
| `magic`, `netgen` | extraction and LVS, run by signoff |
| `signoff` | the project's sign-off |

`signoff` is the sign-off. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, which CI prints at the end of every run. No release is cut while that list holds a row.

## Layout of the repository

| folder | what it holds |
|---|---|
| `rfcells/` | the package, with `kit/` (process data), `cells/` (one file and one table line per primitive), `checks/` (the project's own checks), `description.py`, `tiler.py` and `netlist.py` |
| `designs/` | cell descriptions in TOML |
| `benches/` | ngspice decks that signoff runs on the extracted netlists |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review |
| `tests/` | pytest, with inputs we wrote in `tests/cases`, files taken from elsewhere in `tests/fixtures` and the planted bugs in `tests/faults` |
| `tools/` | entry scripts for `klayout -zz -r` |

Everything generated goes to `build/` and is never committed.

## Test cells

Each test cell has its description in `designs/`. `doc/library.rst` lists them with their sizes and areas.

| primitive | cells |
|---|---|
| `mosfet` | `nmos2_min`, `pmos2_min`, `nmos8`, `pmos8`, `nmos16_long`, `pmos16_long` |
| `current_mirror` | `mirror1to1`, `mirror1to2`, `mirror1to4`, `mirror1to8` |
| `common_centroid_pair` | `pair_cc`, `pair_cc_rows` |
| `interdigitated_pair` | `pair_id` |
| `mim_array` | `mim` |
| `resistor` | `res_rppd`, `res_rsil`, `res_rppd_bent`, `res_rppd_bent_row` |
