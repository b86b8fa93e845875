# hover-bus

hover-bus computes the delay of shared tri-state buses on sky130. It characterises the kit's tri-state drivers in ngspice 45 from the netlists that `signoff extract` writes from the kit's layout, and writes Liberty that OpenSTA and Yosys read. Every number in a written table comes from the project's own ngspice runs on the kit's device models. The kit's shipped Liberty is read only for its header (thresholds, slew derate, units, `default_max_transition`) and as the reference that the written tables are compared with.

The first cells are `sky130_fd_sc_hd__ebufn_1` (TE_B, buffer) and `sky130_fd_sc_hd__einvp_2` (TE, inverter) at the three corners of the specification.

| corner | process | vdd (V) | temp (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_125C_1v60 | ss | 1.60 | 125 |
| ff_n40C_1v95 | ff | 1.95 | -40 |

Each cell has three timing groups on Z: `combinational` from A, and `three_state_enable` and `three_state_disable` from the enable pin. The method (conventions, decks, the definition of each measurement, grids, the unseen-point check, the job pool and its cache) is given in the Method manual.

## Documents

| title | file |
|---|---|
| Method manual | `doc/method.rst` |
| Design review findings | `doc/design_review.rst` |
| Characterisation of hd | `doc/results/characterisation_hd.md`, written by `make results` |
| Reference ramp of the Z capacitance | `doc/results/z_reference_ramp.md`, written by `make study` |
| Kit median at equal index and at equal external load | `doc/results/kit_median.md` |
| Enable-start gap at ss_125C_1v60 | `doc/results/enable_start_gap.md` |
| Negative disable delay of ebufn_1 | `doc/results/disable_negative.md` |
| Issue 5, case 2: the disable arc's transition in min analysis | `doc/results/issue5_case2.md` |
| CI time on two cores | `doc/results/ci_time.md` |
| Device evaluation of hd | `doc/results/devices_hd.md`, written by `make devices-page` after `make devices` |
| Computed driver-off Z charge of hd | `doc/results/z_computed_hd.md`, written by `make zcharge-page` |
| Full-bus reference of hd | `doc/results/bus_reference_hd.md`, written by `make bus-page` |
| Pin models of hd, their fits and playback | `doc/results/bus_driver_model_hd.md`, written by `make bus-model-page` |
| Bus delay calculator of hd | `doc/results/bus_hd.md`, written by `make bus-calc-page` |

## Set-up

The machine needs Python 3.11 or later, ngspice 45, OpenSTA (`sta`), Yosys, Magic and the `signoff` command on its PATH. `PDK_ROOT` must be set to the folder that holds the open_pdks install of `sky130A` (`/opt/pdk` on the project's machines), because the device models, the kit's Liberty and the cells' layout are read from there. `.ci/run` sets it to that folder when it is unset. Two commands then do all the set-up:

    make bus     # the main job: the default bus case's delay table, calculator against full-bus ngspice
    make test    # the tests

The first command that needs the Python packages makes a virtual environment in `build/venv` and installs them with pip, so the machine must reach the Python package registry once. `make bus` first characterises the default cells at the three corners from the committed grids (`make lib-ci`, below), then runs the default case `tests/cases/bus/default.toml`, four ebufn_1 on 300 um of met2, and prints its table (section Bus delay). `make lib` refines every grid afresh and writes the refined grids back to `tests/cases/grids/`. With an empty cache it took 16 minutes on one core (`taskset -c 7 make lib JOBS=1` on a clean clone at commit 3a7e2cf: 1,241 ngspice runs, 968 core-s, 972 s wall), and it wrote the committed grids back unchanged. `make lib-ci` characterises from the committed grids without refinement, as CI does, and writes nothing under `tests/`. Both keep every finished ngspice run in `build/cache/`, so a second run takes seconds.

Today the delivered libraries hold `sky130_fd_sc_hd__ebufn_1` at tt_025C_1v80 and ss_125C_1v60 and `sky130_fd_sc_hd__einvp_2` at ss_125C_1v60. The hdll kit, the other six cells and the other corners of the specification are not built yet, and the commands refuse them in one line.

`make lib` writes `build/lib/hd/delivered/CORNER.lib` and `build/lib/hd/raw/CORNER.lib`. It first prints whether each cell was delivered or left out at each corner, and why. One row for each cell, corner and arc follows: its number of unseen points, its worst error in % and in ps, the bound at that point, the slew and external load of the worst point, the rise and fall Z capacitance that the written index adds to the external load, and whether the arc was written or left out and why. A last table gives the worst bus-equivalence case of each cell and corner, with the state of A on the disabled drivers, the threshold charge of Z for that state of A (the written value is the larger over A) and the bus and lumped slews. Cells and corners that `signoff/pending` leaves out (rows `NAME:liberty:CELL/CORNER/present` and `NAME:liberty:CORNER/present`) are measured and checked, and written to `build/lib/hd/left_out/` instead.

## Bus delay

`hover-bus bus CASE` gives the delay of a bus case from the calculator and judges it against full-bus ngspice of the same bus (Method manual, section Bus delay calculator). It prints a line on standard error that names the case, reads the delivered library and the pin models of each corner, computes every row, then has the job pool run whatever full-bus run the cache lacks, and prints one row for each enable slew, edge of Z, corner and receiver.

| column | holds |
|---|---|
| driver | the enabling driver and its cell |
| edge | the edge of Z |
| slew ps | the enable pin's index slew |
| corner | the corner |
| receiver | the receiver pin, by its name in the case |
| calculator delay ps, calculator transition ps | the calculator's delay from the enable input's 50% crossing to the receiver pin's, and the transition at the receiver pin from 20% to 80% |
| ngspice delay ps, ngspice transition ps | the same from the full-bus run with the case's holder |
| error %, error ps | the calculator's delay less ngspice's |
| bound ps | the larger of 5% of the ngspice delay and 2 ps (`signoff/hd.limits.toml`) |
| status | `pass`, `MISS`, or `MISS, listed` where `signoff/pending` lists the row |

The worst row of each cell and corner follows, by its share of the bound, the cell being the enabling driver's. A row past the bound prints a `MISS` line with the calculator's and ngspice's delays. The command exits with status 1 when a miss is not listed in `signoff/pending` by a row `hover-bus:bus_cases:CASE/CORNER/EDGE/SLEWps/RECEIVER` (for example `hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far`) whose reason gives the measured error. A listed miss is still printed, and the case stays in. The transition is reported and not bounded, though a receiver's own delay depends on it.

## Results

| part | state | figures |
|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | written at tt_025C_1v80 and ss_125C_1v60 | Characterisation of hd |
| sky130_fd_sc_hd__einvp_2 | written at ss_125C_1v60, left out at tt_025C_1v80 | Kit median at equal index and at equal external load |
| ff_n40C_1v95 | left out | Kit median at equal index and at equal external load |
| Z capacitance | threshold charge under the 140 ps reference ramp | Reference ramp of the Z capacitance, Characterisation of hd |
| device evaluator | every transistor of both cells at the three corners: bin, Leff, Weff and a flattened card | Device evaluation of hd |
| computed Z charge | every cell, state of A, edge and corner within 2.7% of quasi-static ngspice, with the start study beside it | Computed driver-off Z charge of hd |
| bus cases | ten committed cases of one to six drivers on met1, met2 and met3, run in full-bus ngspice with their holder and held by a switch | Full-bus reference of hd |
| pin models | branch fits of Z and every input pin of the delivered cells, played back in ngspice within 2.13% of the transistor bus; the einvp_2 A pin at ss_125C_1v60 misses its residual limit and is left out | Pin models of hd, their fits and playback |
| bus delay calculator | -1.62% to +1.96% against full-bus ngspice on the 92 receiver rows of the eight cases that run, against 5% or 2 ps; `einvp_ss` and `mixed_cells` are held back by the einvp_2 A-pin model at ss_125C_1v60 | Bus delay calculator of hd |

Every table of every cell and corner, the left-out ones included, holds its unseen points within the bound. The einvp_2 miss at tt comes from its Z threshold charge, which shifts its index against the kit's. At ff_n40C_1v95 neither the combined models that signoff requires nor the older `libs.tech/ngspice` models reproduce the kit's tables. The threshold charge of Z for the disabled drivers' own state of A gives the delay of a bus of four drivers within the bound on every cell and corner but einvp_2 at ff_n40C_1v95, which misses it at slow enable inputs and is left out with that corner. The written value, the larger over A, puts the delay of a bus whose disabled drivers hold the other state past the bound (lumped error up to +10.13%, six_drivers at tt_025C_1v80, Bus delay calculator of hd). Each figure and its run are in the pages named in the table.

Lumped, the threshold charge of Z for the disabled drivers' own state of A stands for their delay load, not for their effect on the bus slew. A stack node of a disabled driver joins Z late, so the bus edge has a slow tail that a lumped capacitor does not give. On hd einvp_2 at tt (A low, Z rising, 10 ps input, 2 fF) the bus slew is 221 ps and the slew with three lumped capacitors of the A-low threshold charge of 1.87 fF is 108 ps.

## Sign-off

The project needs the machine's `signoff` command (kind `models`), which simulates the written libraries again. Only a last line of `SIGNOFF PASS` is signed off. `signoff/ci_hd.toml` and `signoff/hd.toml` include the locked `signoff/hd.limits.toml`, and take `-D variant=raw` for the raw library.

The whole run of the delivered library ends `SIGNOFF OPEN`, with only the `tool:` rows and the listed leave-outs open. signoff loads a three-state output with the whole index, so it simulates each Z entry with the pin's own capacitance added a second time (Design review findings, R2, has the measurement on the kit's own ebufn_1). Its arcs items on Z delay and slew tables therefore stand in `signoff/pending` as `tool:` rows. Three own checks stand in for them and fail CI when they miss:

| stand-in | what it shows |
|---|---|
| signoff's logic, liberty and arcs checks on the raw library | signoff's own simulation agrees with every measured entry |
| the index-shift check, raw against delivered, entry by entry | the two libraries differ only by the index shift |
| the unseen-point check on the delivered library | the delivered tables hold between grid points under OpenSTA's convention |

`signoff run --release` stays refused until signoff loads three-state outputs as OpenSTA does.

signoff starts its enable runs from Z driven, disabled and pulled to the starting rail, where the project starts from the steady state of an idle bus. The raw library's einvp_2 enable item at ss_125C_1v60 misses by that gap, which the project's deck reproduces with signoff's start (Enable-start gap at ss_125C_1v60). It stands as a `tool:` row, so the raw run ends `SIGNOFF PARTIAL` with only listed items open.

## Own checks

| check | reference | bound |
|---|---|---|
| unseen points | direct ngspice off the grid in both axes (Method manual, section Unseen-point check) | the arc bound of `signoff/hd.limits.toml` |
| index shift | raw library | exact |
| reading | OpenSTA `read_liberty` on every written library | no error or warning |
| interpolation | a table whose corners all differ, worked out independently, and OpenSTA's `report_dcalc` at one point | 1e-12 relative, and 1e-5 against OpenSTA, which stores tables in single precision |
| disable delay | a second deck that reads the hold current's waveform (Method manual, section Second disable delay) | as given there |
| Z charge and input capacitance | a constant current from the same steady state (Method manual, section Second pin capacitance) | as given there |
| Z threshold charge of each state of A | one enabled and three disabled drivers on one node in ngspice, against three lumped capacitors of the threshold charge of their own state of A, where the written value is the larger over A (Method manual, section Bus equivalence) | enable delay within the arc bound of `signoff/hd.limits.toml` |
| bin choice | the bin that ngspice's `showmod` prints, for every transistor of both cells at the three corners and for cases on, inside and outside each bin edge of the two wrappers, including width per finger (Method manual, section Bin choice) | exact |
| overlap defaults | `showmod`'s CGSO, CGDO and CGBO of test cards that leave them out (`tests/cases/models/overlap.sp`) | half a unit of the sixth printed digit |
| flattened cards | the kit's binned models in ngspice: the drain current of every transistor at four bias points, and each cell's A to Z delay at 100 ps and 5 fF, at the three corners | 0.1% |
| driver-off Z charge, computed | the threshold charge that ngspice gives under a ramp lengthened until doubling it moves the charge by less than 1%, the DC current's charge subtracted, stack nodes started at the operating point (Method manual, section Computed Z charge) | 5% or 0.2 fF, whichever is larger |
| junction and overlap terms | closed forms from the card's `cj`, `mj`, `pb` and `cgdo` and the drawn area and width, at one point a cell | 2% |
| bus delay, calculator | full-bus ngspice with the case's holder, every committed case at each of its corners, edges, slews and receivers (Method manual, section Bus delay calculator) | 5% or 2 ps, whichever is larger |
| vsat example | the BSIM3v3 Manual, Appendix D: 1.28e5 with binunit 1, 0 and omitted, and the same drain current as a plain card in ngspice | 1e-12 relative |

A cell, arc or corner whose model misses its bound is left out of the written library and stands in `signoff/pending` by name with its measured error until it passes. A bus case's row that the calculator misses stands there in the same way, while the case stays in and the gate still runs and prints it. No accuracy check ever stands there as a whole. `signoff/pending` also lists every part of the specification that is not built yet, and `.ci/run` prints it.

## Reference

### Commands

| command | options | what it does |
|---|---|---|
| `make lib` | `KIT=hd`, `JOBS=N` | extracts the netlists, refines every grid afresh, writes the libraries and the grids under `tests/cases/grids/` |
| `make lib-ci` | `KIT`, `JOBS` | the same from the committed grids, without refinement, as CI runs it |
| `make check` | `KIT`, `JOBS` | the own checks on what was written: the pending list, OpenSTA reading, the index shift, the second simulations |
| `make results` | `KIT`, `RUN="the command"` | writes the characterisation page from the last `lib` or `lib-ci` run, which the page names by the command and commit that the run recorded, or by `RUN` when it is given |
| `make test` | | extracts the netlists and runs the tests |
| `make study` | `JOBS` | `python -m hover_bus.checks.ramp_study`: the reference-ramp study on hd ebufn_1 and einvp_2 at tt, written to `doc/results/z_reference_ramp.md` |
| `make devices` | `KIT`, `JOBS` | the bin-choice, overlap and playback checks of the device evaluator; each fails when any row misses, and writes its rows under `build/devices/KIT/` |
| `make devices-page` | `KIT` | writes the device evaluation page from the last `make devices` run |
| `make zcharge` | `KIT`, `JOBS` | `python -m hover_bus.checks.z_computed`: the computed Z charge against quasi-static ngspice with the start study, for every built cell, state of A, edge and corner; fails on any row past the bound or a hand-check miss, and writes `build/char/KIT/z_computed.json` |
| `make zcharge-page` | `KIT`, `JOBS` | the same, and writes the page `doc/results/z_computed_KIT.md` |
| `make bus` | `JOBS` | `make lib-ci`, then `hover-bus bus default`: the main job |
| `make bus-check` | `JOBS` | `python -m hover_bus.bus.check`: full-bus ngspice of every committed case under `tests/cases/bus/`, at every corner, edge and slew it names, with its holder and held by an ideal switch, and the calculator against the runs with the holder; fails when any run fails, a row misses unlisted or a case is held back unlisted, and writes `build/bus/hd/CASE.json` |
| `make bus-ci` | `JOBS` | the CI sample of bus cases: `default` and `einvp_ss_buffers` at 10 ps and 650.7428 ps, which hold every delivered cell and corner at both edges (`einvp_ss`, whose einvp_2 A receivers at ss_125C_1v60 have no pin model, is held back by its `signoff/pending` row) |
| `make bus-gate-ci` | `JOBS` | the calculator against full-bus ngspice on the sample of `make bus-ci` |
| `make bus-page` | `JOBS` | the same as `make bus-check` with the time-step check, and writes the page `doc/results/bus_reference_hd.md` |
| `make bus-calc-page` | `JOBS` | the same as `make bus-check`, and writes the page `doc/results/bus_hd.md` |
| `make bus-playback` | `KIT`, `JOBS` | `python -m hover_bus.bus.playback`: the pin models played back in ngspice on the check set of every delivered cell and corner and on every committed case; fails on a miss that `signoff/pending` does not name, and writes `build/bus/KIT/playback.json` |
| `make bus-playback-ci` | `KIT`, `JOBS` | the same on the check sets and the CI sample of `make bus-ci` |
| `make bus-model-page` | `KIT`, `JOBS` | the same as `make bus-playback` with the start-voltage check, and writes the page `doc/results/bus_driver_model_KIT.md` |
| `hover-bus bus CASE` | `--reference`, `--corners a,b`, `--slews ps,ps`, `-j N` | a case file, or the name of one under `tests/cases/bus/`; the table of section Bus delay, and `build/bus/KIT/CASE.json` with the full-bus rows and the calculator's under `gate`; with `--reference` the full-bus runs alone, one row for each corner, edge, slew and receiver: the ngspice delay and transition, the bus start against its rail and its drift over the last ns, the release shift (holder run less switch run) and the transition at the driver farthest from the enabling one, then the holder's release charge at the settle time, the larger of the case's `settle` and five time constants of the slowest pin model in `build/lib/KIT/CORNER.bus.json`; `--corners` and `--slews` pick among the case's own |
| `python -m hover_bus.bus.check` | case names, `--page FILE`, `--gate-page FILE`, `--command`, `-j N` | what `make bus-check`, `make bus-page` and `make bus-calc-page` call |
| `python -m hover_bus.bus.playback` | `--kit`, `--cases a,b`, `--slews 10,650.7428`, `--page FILE`, `--command`, `-j N` | what `make bus-playback`, `make bus-playback-ci` and `make bus-model-page` call |
| `python -m hover_bus.checks.z_static` | `--kit`, `--cells`, `--corners`, `-j N`, `--json FILE` | the quasi-static ngspice reference and the start study alone |
| `python -m hover_bus.devices.zcharge` | `--kit`, `--cell`, `--corner`, `--a`, `--edge`, `--start NET=V,...`, `--end`, `--hand-check` | the computed charge of one cell, state and edge with every term |
| `make start-check` | `KIT`, `JOBS` | `python -m hover_bus.checks.start_voltage` on every committed case with a driver holder; a case held back by a pin model left out is named, and a miss or a held case fails unless `signoff/pending` lists it |
| `python -m hover_bus.checks.start_voltage` | `--kit`, `--cases`, `--models DIR`, `-j N` | the start voltage of every committed case with a driver holder against the release charge at its settle time over the net's quasi-static capacitance, within 10% of the offset or 2 mV; fails on a miss |
| `hover-bus devices CELL` | `--corner` (required), `--kit` | one row for each transistor of the cell: drain net, wrapper, bin, L, W, nf, Leff, Weff, binned vth0, u0 and vsat, and CGSO, CGDO and CGBO marked as given or defaulted |
| `python -m hover_bus.devices.showmod` | `--kit`, `--cards FILE`, `-j N`, `--json FILE` | the bin-choice check, or with `--cards` the overlap defaults of a file's plain cards |
| `python -m hover_bus.devices.playback` | `--kit`, `--corner`, `--cell`, `-j N`, `--json [FILE]` | the flattened-card playback; a miss prints a line that starts `playback miss:` and names the device by its terminals |
| `make signoff`, `make signoff-raw` | `KIT` | signoff on the delivered library whole, and its logic, liberty and arcs checks on the raw one |
| `make extract` | `KIT` | `python -m hover_bus.extract`: writes the netlists that are missing, and leaves `build/extracted/` as it was when signoff fails |
| `hover-bus lib` | `--kit`, `--cells a,b`, `--corners c,d`, `--refine`, `-j N` (`--jobs`) | what `make lib` and `make lib-ci` call |
| `hover-bus check` | `--kit`, `-j N` (`--jobs`) | what `make check` calls |
| `python -m hover_bus.extract` | `--kit`, `--force`, cell names | extraction alone |
| `python -m hover_bus.report` | `--kit`, `--command`, `--page FILE` | the characterisation page, written to FILE or else to standard output |
| `python -m hover_bus.checks.reference LIBRARY` | `--kit`, `--corner`, `--cells`, `--kit-library`, `--csv FILE` | kit medians at equal index and at equal external load; the corner defaults to the library's `default_operating_conditions` and the cells to the built cells it holds, so `python -m hover_bus.checks.reference build/lib/hd/delivered/tt_025C_1v80.lib` runs as it stands after `make lib` |
| `python -m hover_bus.checks.ramp_study` | `-j N`, `--page FILE`, `--command` | the reference-ramp study; prints each candidate's worst error, and fails when its choice is not the ramp the libraries are written with |
| `python -m hover_bus.checks.enable_start` | `--kit`, `--corner`, `--cells`, `--netlist`, `-j N` | the enable-start gap between the steady state and a short pull |
| `python -m hover_bus.checks.sta LIBRARY ...` | | OpenSTA's reading check alone |

`-j` defaults to the cores that the process may use, which `taskset` or a container can make fewer than the machine's, and `--help` gives the number. Every command that runs ngspice prints its worker count on standard error before it starts (`ngspice workers: 8 (cores this process may use: 8)`). `--kit` offers hd, and `--cells` offers ebufn_1 and einvp_2. The other kit and cells of the specification are not built yet, and every command refuses them with one line of the same form (`hover-bus: hdll is not built yet; built: hd`). Every error is one line that starts `hover-bus:`, and the command then exits with status 2. Ctrl-C, SIGTERM or SIGHUP stops every ngspice run that the command started within 5 s, and the command says so in one such line and exits with 128 plus the signal number (130, 143 or 129). Results already cached stay, and a run that was stopped leaves no entry. `kill` of a `make` target is passed on by make to the command, which then stops its workers.

### Files

Committed grids (`tests/cases/grids/KIT/CORNER/CELL.json`) are written by `make lib` and read by `make lib-ci`. Their figures are in the Liberty units, ns and pF. Bus cases (`tests/cases/bus/NAME.toml`) give lengths in um, loads in fF and times in ps (Method manual, section Bus cases).

| key | holds |
|---|---|
| `generator`, `kit`, `cell`, `corner` | where the grid came from and what it is for; `cell` and `corner` must match the file's place |
| `max_load_ext` | the largest external load (pF) |
| `tables` | one entry for each timing type and edge of Z, six in all, each with `timing_type`, `edge`, `slews` (ns) and `loads_ext` (pF), both strictly increasing and above 0, loads no larger than `max_load_ext` |

A grid is read whole before any run, and a bad one stops the command with a one-line error that names the file, the table and the axis.

A run writes its results under `build/char/KIT/`, in seconds, farads, coulombs and volts.

| file | holds |
|---|---|
| `CORNER/CELL.json` | one cell at one corner: `charges` (for each pin, state and edge, the threshold and whole-swing capacitance and the charge curve at the reference ramp), `z_reference_ramp` (s), `slow_ramp` (s) and `slow_charges` (the inputs' threshold and whole-swing capacitance under that 10 ns ramp), `z_ramps` and `pin_ramps` (the threshold and whole-swing charge and curve of Z and of each input for each state, edge and ramp time), `z_static` and `pin_static` (the quasi-static threshold and whole-swing charge of each state and edge, the ramp at which it settled and the leakage taken off, with the stack nodes' starts for Z), `pins` (the written capacitances, Z in the max and min views), `max_load_ext`, and `tables`, each with its slews, external loads, values of delay and transition, whether it converged and how many points were simulated |
| `summary.json` | the run: kit, `shorts` (the short names of the cells), corners, workers, the bound, CPU and wall time, ngspice runs and cache hits for each cell and corner, `provenance` (as in the library comment below), `libraries` (each written file with its corner, variant and cells), `cells` (each cell and corner, delivered or left out, with the reasons) and `arcs` (the status of each cell, corner and timing type: written, or left out with the reason, and `z_index`, the Z capacitance of each edge that its written index adds) |
| `equivalence.json` | every bus-equivalence case: cell, corner, edge, state of A, slew, external load, the threshold charge of Z for that state of A, the bus and lumped delays and slews, the delay error in %, in s and as a share of the bound |
| `ramp_study.json` | written by `make study`: the cases of design review R16, the study set of each cell with its lumped equivalents and each candidate's value and error, and the rule chosen |
| `unseen.json` | every unseen point: cell, corner, timing type, edge, quantity, slew, external load, the ngspice and table values, the bound at that point, the error in % and as a share of the bound |

Every written library, delivered, raw or left out, names its source in its `comment`. The comment opens with a sentence that names the generator (`hover_bus.liberty`), and the fields follow in this order.

| field | holds |
|---|---|
| `command` | the command line that wrote the library, as `hover-bus` and its arguments |
| `commit` | `git rev-parse HEAD` of the project tree when the command started, with `-dirty` when a tracked file is changed or an untracked file is not ignored |
| `ngspice` | the version line of `ngspice -v` that the job pool keys its cache on |
| `kit` | the kit's library (`sky130_fd_sc_hd`) |
| `models` | the section of `sky130A/libs.tech/combined/sky130.lib.spice` for the corner |
| `view` | the Z capacitance view (max) and the load index: the external capacitor plus the written Z capacitance of the table's edge, or in the raw variant the external capacitor alone |

A left-out library adds a sentence that points to `signoff/pending`. A tree that is not a git checkout, or that lies inside another checkout, is written as `commit: none, not a git checkout`, and a machine without git gives `commit: unknown, git is not installed`. Any other failure of git, such as a checkout with no commit, stops the command with an error, because the library would name a source that cannot be checked out. `liberty.read_provenance` reads the fields back. signoff's rebuilt check ignores the comment, so the committed sample still compares with a library rebuilt at a later commit.

`hover-bus lib` also writes `build/lib/KIT/CORNER.bus.json` for every corner with a delivered cell: the branch fit (`ca`, `cb`, `tau`, `rb`) of Z for each state of A and edge and of each input pin for each state and edge, with its ramps, charges and residuals, the stated ranges and residual limit, the pins whose fit missed (`left_out`), and the holder's release curve of each delivered cell, edge and pair of A states (Method manual, section Disabled-driver model).

`make devices` writes `showmod.json` (every bin-choice case with the evaluator's and ngspice's bin limits), `overlap.json` (every overlap value of the test cards) and `playback.json` (every playback row with the kit's and the flattened value and the error) under `build/devices/KIT/`.

A failed OpenSTA check of `make check` or `python -m hover_bus.checks.sta` writes OpenSTA's whole output to `build/sta/SCRIPT_LIBRARY.log`, and its one-line error quotes OpenSTA's first warning or error and names the log.

A page under `doc/results/` is written by its generator, through a temporary file in the same folder that is renamed over the page once the whole text is made. A run that fails leaves the committed page as it was.

## Python packages

numpy, pandas, liberty-parser, scipy and pytest, installed from PyPI into `build/venv` by the Makefile. scipy fits the pin models' branches and solves the bus network.
