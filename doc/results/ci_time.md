# CI time on two cores

`.ci/run` was run once on a clean clone of main at commit be6bdab under `taskset -c 0,1`, with an empty HOME and an empty `build/` (no venv, no cache, no extracted netlists), as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. It ended with exit 0 after 701 s (11 min 41 s wall), against the 60-minute bound. The clone lay beside the locked limits, so signoff's lock check ran and passed, and signoff's faults check ran both entries of the planted Leff/Weff swap in 22 s.

| step | start (s) | length (s) |
|---|---|---|
| install (venv and PyPI packages, scipy among them) | 0 | 44 |
| tests (`make test`, 1739 tests, with the extraction) | 44 | 99 |
| device evaluator (`make devices`) | 143 | 25 |
| computed driver-off Z charge against quasi-static ngspice (`make zcharge`) | 168 | 48 |
| characterise the sample from the committed grids (`make lib-ci`: 853 ngspice runs, 688 ngspice core-s, with the input pins against ramp time, the quasi-static charges, the model files and the release runs) | 216 | 357 |
| bus cases, full-bus ngspice on the CI sample (`make bus-ci`: 24 runs, 65 ngspice core-s) | 573 | 37 |
| pin models, playback on the check sets and the CI sample (`make bus-playback-ci`) | 610 | 24 |
| bus delay calculator against full-bus ngspice on the CI sample (`make bus-gate-ci`, every full-bus run from the cache) | 634 | 4 |
| start voltage of the committed cases (`make start-check`) | 638 | 23 |
| own checks (`make check`) | 661 | 9 |
| signoff, delivered library, with the faults check | 670 | 27 |
| signoff, raw library | 697 | 4 |

The run before it, at commit fc445f5 with 800 tests, the device evaluator and no bus work, took 565 s, of which `make lib-ci` took 387 s.

The sample is sky130_fd_sc_hd__ebufn_1 and sky130_fd_sc_hd__einvp_2 at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, six cell-corners, each characterised from its committed grid with its unseen points, its Z charge against ramp time and its bus-equivalence check, the left-out cells and corner included.

An earlier run, at commit 4001017 with 467 tests and no device evaluator, took 587 s, of which `make lib-ci` took 456 s (878 ngspice core-s over the six cell-corners, 111 to 214 each, as Characterisation of hd, section Runs, gives for that run). The same decks took 387 s at fc445f5; the cause of the difference between the two `make lib-ci` steps was not traced. Earlier runs of the same kind took 497 s at commit 1ab6797 (386 s for `make lib-ci`, 744 ngspice core-s) and 355 s at commit 400dd28, before the bus-equivalence check and the charge table (255 s for `make lib-ci`).

## Refined afresh

`make lib JOBS=1` under `taskset -c 7`, on a clean clone at commit 3a7e2cf with an empty cache and an empty HOME, refined every grid again in 972 s wall (1,241 ngspice runs, 959 ngspice core-s, 968 core-s in all) and wrote the committed grids back unchanged (`git status` clean afterwards).

`hover-bus lib --kit hd --refine -j 8` at commit c2f185d, in the work tree with a partly filled cache, refined every grid again in 157 s wall and wrote the committed grids back unchanged, byte for byte. A grid is set in external loads, so the new Z value does not move it, and only the index written into the library shifts.

The figures below are those of the earlier refinement. `make lib` on the clean clone at commit 400dd28, with its cache emptied and 8 workers, refined every grid afresh in 157 s wall. The refined grids had the committed grids' points to within 3.0e-15 relative, the round-off of the change between seconds and ns. The committed grids were then written again from that run's results by `hover_bus.characterise.grid_of`, which keeps 12 significant digits, and `make lib-ci` afterwards found all 505 of its decks in the cache, so no deck changed by a character.

| cell and corner | ngspice decks | ngspice core-s |
|---|---|---|
| ebufn_1/tt_025C_1v80 | 135 | 110 |
| ebufn_1/ss_125C_1v60 | 134 | 111 |
| ebufn_1/ff_n40C_1v95 | 138 | 123 |
| einvp_2/tt_025C_1v80 | 250 | 293 |
| einvp_2/ss_125C_1v60 | 159 | 166 |
| einvp_2/ff_n40C_1v95 | 257 | 313 |
| all | 1073 | 1115 |

The command took 1135 core-s in all, an overhead of 1.02. Every cell-corner stays within the budget of 900 core-s for a grid refined afresh.
