# rfcells

rfcells is a library of IHP SG13G2 layout primitives and an array compiler. One cell description in `designs/` becomes a GDS, the SPICE netlist that LVS holds it to, and a LEF abstract. Its first customer is a 2.4 GHz cascode LNA at 1.2 V, whose schematic is described from the library's primitives in `designs/lna.toml`, sized by `rfcells/sizing/lna.py` and signed off on the schematic until it is laid out. Its first stage is laid out as a test cell, `designs/lna_first_stage.toml`, extracted with its transistors and spirals and signed off by `signoff/lna_first_stage.toml`, and the sizing takes Lg, Ls and Cex from that stage's extracted netlist. The library holds the kit module, the multi-finger device, the guard ring, the current mirror, the interdigitated and common-centroid pairs, the resistor row and the tapped ladder, the MIM array, the spiral with its model and the project's extraction of cells that hold spirals, the description reader, the tiler with its trunk and branch routes and RF paths, the netlister, the LEF writer, the layout check and the rule script, with their test cells held by signoff.

`doc/descriptions.rst` explains how to describe a cell, `doc/library.rst` how the primitives are drawn, `doc/lna.rst` the LNA's schematic, its sizing and its figures on the schematic, `doc/lna_sizing.rst` the study behind the sizing, `doc/lna_crossings.rst` the block at the crossings of its ranges, and `doc/lna_first_stage.rst` the first stage's layout, its extraction and the retune.

## Commands

On a fresh machine of the project's kind, with `PDK_ROOT` pointing at the process kits:

| command | what it does |
|---|---|
| `make lna` | builds the LNA's netlist from its description and signs the block off with `signoff run signoff/lna.toml` |
| `make` | builds every layout and netlist from its description, extracts the cells that hold spirals with `rfcells/pex.py`, and runs `signoff run` on each configuration in `signoff/` |
| `make layout-check` | builds every layout and checks its guard rings, end dummies, common-centroid gates, spiral continuity, spiral shields, RF rows and RF rings with the project's own layout check |
| `make rules-check` | builds every layout and checks its wide-line spacing and its N+ diffusion's distance to substrate ties (LU.b) with the project's own rule script |
| `make layouts` | builds every layout, netlist, record and LEF without the extraction, which is all that the layout check reads |
| `make views` | builds every LEF and copies it to `views/`, where it is committed and signoff holds it equal to the built one |
| `python -m rfcells.sizing.lna --write designs/lna.toml` | sizes the LNA from ngspice runs at tt, prints the sizing beside the source paper's values, and writes the block's description and `benches/lna_targets.toml`; both files are committed |
| `python -m rfcells.sizing.retune --extracted build/extracted/lna_first_stage.spice` | retunes Lg, Ls and Cex once on the first stage's extracted netlist at tt and writes `rfcells/sizing/lna_retune.toml`, which the sizing then takes; the file is committed, and the run that wrote it took the extraction of the stage at the sizes before the retune |
| `python tools/lna_study.py --sweeps --pick --la --stability --chosen --bias --document` | runs the LNA's sizing study on the schematic through `signoff sim` and writes `doc/lna_sizing.rst`; each part can run alone, the whole takes about an hour on eight cores, runs outside CI, and the document is committed |
| `python tools/lna_crossings.py` | runs every LNA bench's short form on the schematic at the six crossings of the supply, temperature and corner ranges that signoff's corners leave out, two runs of `signoff sim` at a time, and writes `doc/lna_crossings.rst`; it takes about 45 minutes, runs outside CI, and the document is committed |
| `make models/inductor2.lib` | writes the spiral model's ngspice library with `rfcells/spiral_model.py` from the kit's ITF file; the file is committed |
| `make check` | the test command, which builds everything from source, runs pytest, runs the layout check and the rule script, runs `signoff run` whole on every configuration, and then runs the tests in `tests/after_signoff`, which read signoff's report |

`make layout-check`, `make rules-check` and `make check` create the Python environment in `.venv` on first use, from the `python3` on `PATH`, with the versions pinned in `pyproject.toml`. It takes Python 3.11, 3.12 or 3.13, because the pinned versions install on all three. The layout code itself runs in KLayout's own Python. `make`, `patch` and `git` come from Debian, and `.ci/run` installs them before it calls `make check`. The LNA's description says `layout = false`, so its build writes the netlist and record only, and `signoff/lna.toml` holds every row on the schematic.

## LNA benches

signoff runs each of the LNA's benches as a command, `.venv/bin/python benches/lna_bench.py BENCH`, once for each corner and mismatch sample. The command fills the deck template `benches/lna_BENCH.sp` with signoff's header and netlist, runs ngspice with one thread in signoff's run folder, reads the raw files with spicelib, works the figures out with `rfcells/rf.py` and prints them as `name = number`. It exits non-zero on any ngspice error, missing vector, unreadable raw file or figure that the data can't give. `signoff sim signoff/lna.toml BENCH --corner tt` runs one bench while designing, and `--long` gives the transient benches more levels and windows for the datasheet.

| bench | figures |
|---|---|
| op | `idd_ma`, `mirror_err_pct` against the branch currents in `benches/lna_targets.toml`, which the sizing code writes |
| startup | `idd_err_pct`, the larger absolute error of a 10 us and a 10 ms supply ramp against the operating point |
| sp | `s11_max_db`, `s21_db`, `s22_max_db`, `s12_max_db`, `ac_delta_db`, `mu_min` and where it falls (`mu_min_ghz`), with the supply fed through 1 nH and 0.5 ohm |
| noise | `nf_max_db` with the source resistor at 290 K, `nf_delta_db` against a run with a noiseless source resistor |
| p1db | `p1db_in_dbm`, and `gain_db` at the sweep's lowest level |
| iip3 | `iip3_dbm` and `im3_slope` of the worse side, and each side's intercept |

The first stage's benches, `.venv/bin/python benches/lna_first_stage_bench.py BENCH`, fill `benches/lna_first_stage_BENCH.sp` in the same way and add the spirals' coupling lines from `build/extracted/lna_first_stage.coupling.toml`.

| bench | figures |
|---|---|
| sp | `s11_max_db` over the band from a 50 ohm source and `gain_db`, the voltage gain into the cell's own load at 2.44 GHz, with the supply fed through 1 nH and 0.5 ohm |
| noise | `nf_db` at 2.44 GHz with the source resistor at 290 K and the cell's load noisy |

## Tools

The project needs these tools on `PATH`. We don't ship or install them.

| tool | used for |
|---|---|
| `klayout` | runs the layout code (`klayout -zz -r tools/build_cell.py`), where the kit's SG13_dev PCells are registered |
| `ngspice` | the benches and the hand checks in the tests |
| `magic`, `netgen` | extraction and LVS, run by signoff, and Magic run by `rfcells/pex.py` on the wiring and transistors of cells that hold spirals |
| `signoff` | the project's sign-off |

`signoff` is the sign-off. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, which CI prints at the end of every run. No release is cut while that list holds a row.

## Layout of the repository

| folder | what it holds |
|---|---|
| `rfcells/` | the package, with `kit/` (the kit module, the ITF reader and the kit's inductor2 geometry), `cells/` (one file and one table line per primitive), `checks/` (the project's own checks), `spiral/` (the spiral's inductance, loss, capacitance and pi model), `description.py`, `tiler.py`, `netlist.py`, `lef.py`, `spiral_model.py` (the model's library writer and command line), `gate_capacitance.py` and `gate_resistance.py` (the hand figures of an RF nmos's gate capacitance and gate resistance from the kit's card, each with a command line), `rf.py` (the S-parameter, noise, tone and intercept arithmetic of the LNA's benches) and `pex.py` |
| `models/` | `inductor2.lib`, the spiral model that signoff includes, generated by `rfcells/spiral_model.py` |
| `designs/` | cell descriptions in TOML |
| `views/` | the LEF of each cell, generated by `rfcells/lef.py` through the layout build and copied by `make views` |
| `benches/` | ngspice decks that signoff runs on the extracted netlists, the short scripts that write the regular ones (`rf_device.py`, `rf_gate.py`), and the LNA's deck templates (`lna_*.sp`) with the command that fills, runs and reads them (`lna_bench.py`) |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review |
| `tests/` | pytest, with inputs we wrote in `tests/cases`, files taken from elsewhere in `tests/fixtures` and the planted bugs in `tests/faults` |
| `tools/` | entry scripts for `klayout -zz -r` |

Everything generated goes to `build/` and is never committed, except the LEF views that `make views` copies.

## Test cells

Each test cell has its description in `designs/`. `doc/library.rst` lists them with their sizes and areas.

| primitive | cells |
|---|---|
| `mosfet` | `nmos2_min`, `pmos2_min`, `nmos8`, `pmos8`, `nmos16_long`, `pmos16_long`, and routed by the tiler `nmos_pair_routed` |
| `rf_mosfet` | `rfnmos3`, `rfnmos6`, `rfnmos24`, `rfnmos24_rows6`, `rfnmos24_rows8`, `rfnmos200` |
| `current_mirror` | `mirror1to1`, `mirror1to2`, `mirror1to4`, `mirror1to8` |
| `common_centroid_pair` | `pair_cc`, `pair_cc_rows` |
| `interdigitated_pair` | `pair_id` |
| `mim_array` | `mim` |
| `resistor` | `res_rppd`, `res_rsil`, `res_rppd_bent`, `res_rppd_bent_row` |
| `ladder` | `ladder15` |
| `spiral` | `spiral_1n4`, `spiral_4n`, `spiral_8n`, and with the Metal1 ground shield `spiral_8n_shielded`, `spiral_lg_shielded` |
