# hover-bus

hover-bus computes the delay of shared tri-state buses on sky130. It characterises the kit's tri-state drivers in ngspice 45 from the netlists that `signoff extract` writes from the kit's layout, and writes Liberty that OpenSTA and Yosys read. Every number in a written table comes from the project's own ngspice runs on the kit's device models. The kit's shipped Liberty is read only for its header (thresholds, slew derate, units, `default_max_transition`) and as the reference that the written tables are compared with.

The first cells are `sky130_fd_sc_hd__ebufn_1` (TE_B, buffer) and `sky130_fd_sc_hd__einvp_2` (TE, inverter) at the three corners of the specification.

| corner | process | vdd (V) | temp (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_125C_1v60 | ss | 1.60 | 125 |
| ff_n40C_1v95 | ff | 1.95 | -40 |

Each cell has three timing groups on Z: `combinational` from A, and `three_state_enable` and `three_state_disable` from the enable pin. Their senses are derived from the `function` and `three_state` expressions.

## Method

Deck templates live in `hover_bus/decks/`. Each deck includes the corner's model files of `libs.tech/combined/sky130.lib.spice` one by one, sets `.temp`, bounds Newton iterations by count (`itl1`, `itl2`, `itl4`), and measures a row of points in a `.control` sequence. An index slew `s` is a straight ramp whose full swing lasts `s * derate / (upper - lower)`, and a measured transition is the time between the output's slew thresholds divided by the derate.

| table | how it is measured |
|---|---|
| combinational | A ramps with the enable pin asserted. Z starts at the opposite rail from the operating point. |
| three_state_enable | Z is held at the rail opposite to the one it will reach from the operating point, and released 100 ps before the enable pin moves. `cell_rise` is Z to 1. |
| three_state_disable | An ideal source holds Z at 10% of the swing away from the rail the driver holds. The delay ends when the source's current falls to 10% of its value before the event. `cell_rise` is 0 to Z. The table is load independent and is written repeated along the load index. Its `rise_transition` and `fall_transition` are the enable arc's tables for the same edge of Z, because OpenSTA merges every arc's slew into Z and a zero would reach the min analysis of paths from A (`doc/results/issue5_case2.md`). |
| pin capacitance | A 10 ns ramp on the pin from the steady state. The threshold charge from the starting rail to 50% is divided by that step. Inputs take the largest value over the states that let the pin switch Z. Z is measured with the driver disabled in each state of A, and the max view writes the largest. |

The load index of every Z table is `total_output_net_capacitance`, which includes the pin's own Z capacitance, as OpenSTA forms it. An entry at index `C` is therefore simulated with an external capacitor of `C - Cz`, where `Cz` is the written `rise_capacitance` for rising tables and `fall_capacitance` for falling ones. A raw library is written from the same measurements with the external capacitor alone as its index (`build/lib/hd/raw/`).

Grids start at 7 slews (10 ps to `default_max_transition`) by 7 external loads (0.5 fF to the load at which the A to Z transition at 10 ps reaches `default_max_transition`, which also sets `max_capacitance`). Each interval whose midpoint misses bilinear interpolation by more than 2.5% or 1 ps is split, up to 24 points an axis. Disable tables are refined along the slew axis only. `make lib` refines afresh and writes each converged grid to `tests/cases/grids/`, and CI simulates the committed grids without refinement. A table that still misses at the cap is left out of the library with its arc.

The job pool runs one ngspice process a worker (`-j`, by default the cores that the process may use), each in a run folder of its own under `build/runs/`. Results are cached under `build/cache/` by the SHA-256 of the deck, every file it includes, the `.spiceinit` and the ngspice version. Only complete, error-free runs are cached, and a failed run names its deck.

## Use

Two commands do all the set-up on a fresh machine with the chip tools on its PATH:

    make lib     # characterise the default cells at the three corners, print what was written with its measured error
    make test    # the tests

`make lib` writes `build/lib/hd/delivered/CORNER.lib` and `build/lib/hd/raw/CORNER.lib`, and prints one row for each cell, corner and arc with its worst error at unseen points. Cells and corners that `signoff/pending` leaves out (rows `NAME:liberty:CELL/CORNER/present` and `NAME:liberty:CORNER/present`) are measured and checked, and written to `build/lib/hd/left_out/` instead. `make lib-ci` runs the same from the committed grids, `make check` runs the own checks on what was written, and `make results` writes the characterisation page under `doc/results/`.

## Results

| part | state | figures |
|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | written at tt_025C_1v80 and ss_125C_1v60 | `doc/results/characterisation_hd.md` |
| sky130_fd_sc_hd__einvp_2 | written at ss_125C_1v60, left out at tt_025C_1v80 | kit median at equal index 25.5%, at equal external load 4.0% (`doc/results/kit_median.md`) |
| ff_n40C_1v95 | left out | kit median 12.72% in signoff, 13.0% at equal external load (`doc/results/kit_median.md`) |

Every table of every cell and corner, the left-out ones included, holds its unseen points within the bound. The einvp_2 miss at tt comes from its Z threshold charge (5.4 fF and 6.6 fF in the max view against the kit's 2.44 fF), which shifts its index against the kit's. At ff_n40C_1v95 neither the combined models that signoff requires nor the older `libs.tech/ngspice` models reproduce the kit's tables.

## Sign-off

The project needs the machine's `signoff` command (kind `models`), which simulates the written libraries again. Only a last line of `SIGNOFF PASS` is signed off. `signoff/ci_hd.toml` and `signoff/hd.toml` include the locked `signoff/hd.limits.toml`, and take `-D variant=raw` for the raw library.

The whole run of the delivered library ends `SIGNOFF OPEN`, with only the `tool:` rows and the listed leave-outs open. signoff loads a three-state output with the whole index, so it simulates each Z entry with the pin's own capacitance added a second time. On the kit's own `sky130_fd_sc_hd__ebufn_1` at tt (signoff 1.6c, whole run on a library holding the kit's own tt tables of the two cells) it reported the kit's Z tables 9.0% to 49.2% below ngspice, while its reference check found the same tables 0% from themselves. Its arcs items on Z delay and slew tables therefore stand in `signoff/pending` as `tool:` rows. Three own checks stand in for them and fail CI when they miss:

| stand-in | what it shows |
|---|---|
| signoff's logic, liberty and arcs checks on the raw library | signoff's own simulation agrees with every measured entry |
| the index-shift check, raw against delivered, entry by entry | the two libraries differ only by the index shift |
| the unseen-point check on the delivered library | the delivered tables hold between grid points under OpenSTA's convention |

`signoff run --release` stays refused until signoff loads three-state outputs as OpenSTA does.

signoff starts its enable runs from Z driven, disabled and pulled to the starting rail, where the project starts from the steady state of an idle bus. The raw library's einvp_2 enable item at ss_125C_1v60 (slew 466.5 ps, 2.919 fF) misses by that gap, 6.9 ps, which the project's deck reproduces with signoff's start (`doc/results/enable_start_gap.md`). It stands as a `tool:` row, so the raw run ends `SIGNOFF PARTIAL` with only listed items open.

## Own checks

| check | reference | bound |
|---|---|---|
| unseen points | direct ngspice at 6 points drawn with a fixed seed and one in the last interval of each axis, off the grid in both axes | 5% or 2 ps, whichever is larger |
| index shift | raw library | exact |
| reading | OpenSTA `read_liberty` on every written library | no error or warning |
| interpolation | a table whose corners all differ, worked out independently, and OpenSTA's `report_dcalc` at one point | 1e-12 relative, and 1e-5 against OpenSTA, which stores tables in single precision |
| disable delay | a second deck that reads the hold current's waveform, at 100 ps slew for each edge of each cell at tt | 2% or 0.5 ps |
| Z charge and input capacitance | a constant 1 uA source from the same steady state, each edge and state at tt | 3% or 0.02 fF |

A cell, arc or corner whose model misses its bound is left out of the written library and stands in `signoff/pending` by name with its measured error until it passes. No accuracy check ever stands there. `signoff/pending` also lists every part of the specification that is not built yet, and `.ci/run` prints it.

## Python packages

numpy, pandas, liberty-parser and pytest, installed from PyPI into `build/venv` by the Makefile. scipy is not needed by the code so far and is not installed.
