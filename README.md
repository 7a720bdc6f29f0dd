# jadel

jadel characterises sky130_fd_sc_hd cells from their layout. It extracts each cell with Magic (R and C), checks the extraction against the kit CDL with netgen, finds the cell's logic and arcs from ngspice, runs one ngspice deck per arc, side state and input slew, and writes NLDM Liberty. Every number in the Liberty comes from our own ngspice runs. From the kit's shipped Liberty we read only the header (units, thresholds, driver waveform, operating conditions) and the index values of each cell's tables.

For the wires, it draws ten test stages in Magic (a kit driver, met1 and met2 wires, kit receivers, and one five-stage path), writes the part of each net outside the cells as SPEF, and reduces those nets with awe, pi3 or a lumped estimate, checking awe against ngspice runs of the unreduced networks. It times each stage with the driver cell's own output current on a reduced model of the net, and replays it in ngspice and in OpenSTA. `jadel::replay` simulates a whole stage in ngspice, each cell's characterised netlist joined by the net's unreduced SPEF, as the reference for stage delays. Whole timed paths of two mapped designs and the drawn path are timed in OpenSTA and in jadel's chained stages, each against one ngspice run of the whole path.

It is a Tcl package. `package require jadel` works in tclsh and inside OpenSTA's `sta` once `tcl/` is on `auto_path`, and `bin/jadel` is a small front end over the same procedures.

## On a fresh machine

| Command | Does |
|---|---|
| `make library` | the main job: extracts the eight cells of the locked list and characterises them at the typical corner into `liberty/typical/` |
| `make test` | runs the test suite (`tests/all.tcl`), which ends with a line `N passed, N failed, N skipped` |

Both need magic, netgen, ngspice, OpenSTA (`sta`), yosys, tclsh 8.6 with tcllib, `setarch` from util-linux, and the sky130A kit under `$PDK_ROOT`. Magic runs under `setarch -R`, so that an extraction repeats byte for byte, and `make library` on a fresh clone writes the committed Liberty exactly. `.ci/run` installs Debian's tcllib when it is missing and fails early when a tool is not on the path.

The project also needs `signoff`, the sign-off command installed on this machine. CI runs `signoff run signoff/jadel.toml` on the libraries it has just built. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every cell, arc, corner, command and fault that is not built or not met yet, each with its reason.

## Commands

| Command | Writes |
|---|---|
| `bin/jadel extract -cells "nor3_1 buf_8"` | `build/extract/CELL.spice` (RC netlist, ideal supplies), `build/extract/CELL.lvs.log` |
| `bin/jadel extract -kit ?-jobs N?` | extracts every combinational cell of the kit, each in its own process, and writes `doc/reports/extraction-kit.md` with the count and each failing cell's first message; exits 1 when a failing cell has no `build:extract:CELL` row in `signoff/pending`, or a listed cell extracts |
| `bin/jadel extract -list tests/cases/kit_cells.tcl ?-jobs N?` | the same for the cells of a list, with the report in `build/reports/` |
| `bin/jadel characterise -cells "buf_8 nor3_1" -corner typical ?-jobs N? ?-out DIR?` | one Liberty per cell (library `jadel_typical_CELL`) and `jadel_typical.lib` merged from every per-cell file in the folder, in `build/lib/typical/` unless `-out` is given; cells that `signoff/pending` lists as not present go to `left_out/` |
| `bin/jadel grid -cells "buf_8 nor3_1" -corner typical` | `grids/typical.tcl`, the index values added to the kit grid per cell, and the cells' unseen points |
| `bin/jadel grid -cells "buf_8 nor3_1" -corner typical -points unseen` | the unseen points alone, from the kit index and the added values, with no simulation |
| `bin/jadel check -against spice -points unseen -corner typical ?-cells "buf_8 nor3_1"? ?-jobs N?` | `build/check/unseen-typical.csv`, `doc/reports/unseen-typical.md`; exits 1 when a point misses |
| `bin/jadel nets ?-nets "tree3 coupled"? ?-update \| -check?` | draws, checks and extracts the test stages into `build/nets/NET.mag`, `NET.v` and `NET.spef`; `-update` copies the changed ones to `tests/cases/`, `-check` fails when a committed one differs |
| `bin/jadel reduce -spef tests/cases/tree3.spef -tol 0.05 -model awe\|pi3\|lumped ?-fmax 100e9? ?-out FILE?` | prints, per net, the resistors and capacitors before and after and the share removed; `-out` writes the reduced SPEF (awe always, pi3 where every net has one driver and one sink) |
| `bin/jadel reduce -against spice -spef "tests/cases/*.spef" -liberty build/lib/typical` | replays every net unreduced and reduced in ngspice, writes `build/check/reduce-typical.csv` and `doc/reports/reduce-typical.md`, and exits 1 when an awe delay or slew misses `-tol` |
| `bin/jadel stage -driver buf_8 -arc "A X rise" -slew 40p -net tree3 ?-when STATE? ?-model awe\|pi3\|lumped? ?-source current\|thevenin? ?-form network\|pi? ?-sdf FILE?` | prints the stage's Ceff, the driver's delay and transition and each sink's, from `build/lib/typical` and the net's committed SPEF; `-sdf` writes it as SDF 3.0 |
| `bin/jadel check -against "spice sta" -stages all ?-liberty DIR? ?-jobs N?` | times every case of `tests/cases/stages.tcl` with awe, its older pi form awe_pi, pi3, lumped and the dmp Thevenin source, replays it in ngspice and OpenSTA, writes and reads back its SDF, writes `build/check/stages-typical.csv` and `doc/reports/stages-typical.md`, prints each awe miss, and exits 1 when one misses 5% or 2 ps |
| `bin/jadel paths ?-design D? ?-corner typical? ?-liberty DIR? ?-jobs N?` | times every path of `tests/cases/paths.tcl` in ngspice, in OpenSTA with the side states held and in jadel's chained stages, writes `build/check/paths-typical.csv` and `doc/reports/paths-typical.md`, prints each miss, and exits 1 when OpenSTA or the stages miss 10% on a path |
| `bin/jadel paths -update` | maps adder4 and compare8 on `build/lib/typical` into `tests/cases/*_mapped.v` and writes the three longest paths of each design at each input edge, with their side states, to `tests/cases/paths.tcl` |
| `tclsh tests/tools/driver_waveform.tcl long_m2 0.1 fall` | prints the driver pin's time at each tenth of the edge in the ngspice replay, with awe and awe_pi, for one stage case, input slew in ns and output edge |

`make library CELLS="buf_8 nor3_1" JOBS=8` sets the cell set (default: all eight) and the number of ngspice processes (default: the core count). Runs are cached under `build/cache/`, so a second run of an unchanged deck is free. One `bin/jadel` run at a time may use a build folder, and a second one stops at once naming the first's process id.

An option takes one word, so a list goes in quotes for the shell, as in `-cells "nor3_1 buf_8"`. Every error ends `bin/jadel` with one line starting `jadel:` and exit status 1, and `-debug` anywhere on the command line adds the Tcl stack. When `JADEL_BUILD` is set, the package writes there instead of `build/`, in tclsh and OpenSTA as in `bin/jadel`.

## Decks

Each arc runs as one deck per arc, side state and input slew, a row of the table, with one copy of the cell for every load of the row. The requirement asks for one deck per arc holding every slew and load point, so that the models load once. We measured both on nor3_1's A arc (77 points, one core each, 2026-12-19). The eleven row decks took 14.6 s together. The whole-arc deck took 42 s with ngspice's own step control, 47 s with every edge aligned and 83 s with a deck-wide maximum step, and all agreed within 0.7 ps. Loading the models costs about 0.4 s a deck, while in a whole-arc deck every copy takes the time steps of every row, so the row decks serve the requirement's purpose better. The test `deck-15` runs inv_1's whole-arc deck beside its row decks in every test run and requires every delay and transition within 0.5 ps.

## Unseen points

Every arc is also simulated at a fixed list of off-grid points, which never enter a table. On each axis of the arc's grid (the kit index with the cell's added values) we take the value halfway along the first, the middle and the last interval, and the list is every pair of those, nine points an arc. The list depends only on the kit index and the added values, and `grids/typical.tcl` holds it beside the added values. For a three-state output the loads are the external loads the decks simulate, the index less the kit's own pin capacitance.

`bin/jadel check -against spice -points unseen` runs the points as row decks of their own, one per arc, side state and unseen slew, through the same deck code and pool as the tables. It looks each result up in the written Liberty as OpenSTA does, bilinear inside the grid and linear beyond it, at the load plus the output pin's own capacitance. It fails when any value misses by more than 5% of the simulated value or 2 ps, whichever is larger.

| Output | Holds |
|---|---|
| `build/check/unseen-typical-spice.csv` | the simulated values: cell, arc, type, when, table, slew, load, value |
| `build/check/unseen-typical.csv` | one row per value with the Liberty's value, the error in ps and in percent, and the allowance |
| `doc/reports/unseen-typical.md` | the worst value per cell, arc and table, and the run that made them |

## Layout

| Path | Contents |
|---|---|
| `tcl/jadel/` | the package, one file per step |
| `templates/` | SPICE deck templates |
| `magic/` | Magic scripts: cell extraction, drawing the test stages |
| `sta/` | OpenSTA scripts |
| `grids/` | added index points and unseen points per corner, generated by `bin/jadel grid` |
| `liberty/typical/` | the committed library, generated by `make library` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest files, fixtures, our own test designs (`cases/`), planted faults (`faults/`) and helper scripts for CI (`tools/`) |
| `doc/` | design notes, the design review table and short reports |

The design is described in `doc/design.md`.
