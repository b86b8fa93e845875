# CI time on two cores

`.ci/run` was run once on a clean clone of main at commit fc445f5 under `taskset -c 0,1`, with an empty HOME and an empty `build/` (no venv, no cache, no extracted netlists), as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. It ended with exit 0 after 565 s (9 min 25 s wall), against the 60-minute bound. The clone lay beside the locked limits, so signoff's lock check ran and passed, and signoff's faults check ran the planted Leff/Weff swap in 26 s.

| step | start (s) | length (s) |
|---|---|---|
| install (venv and PyPI packages) | 0 | 46 |
| tests (`make test`, 800 tests, with the extraction) | 46 | 47 |
| device evaluator (`make devices`: bin choice against showmod, overlap defaults, playback at three corners) | 93 | 33 |
| characterise the sample from the committed grids (`make lib-ci`) | 126 | 387 |
| own checks (`make check`) | 513 | 13 |
| signoff, delivered library, with the faults check | 526 | 34 |
| signoff, raw library | 560 | 5 |

The sample is sky130_fd_sc_hd__ebufn_1 and sky130_fd_sc_hd__einvp_2 at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, six cell-corners, each characterised from its committed grid with its unseen points, its Z charge against ramp time and its bus-equivalence check, the left-out cells and corner included.

The run before it, at commit 4001017 with 467 tests and no device evaluator, took 587 s, of which `make lib-ci` took 456 s (878 ngspice core-s over the six cell-corners, 111 to 214 each, as Characterisation of hd, section Runs, gives for that run). The same decks took 387 s here; the cause of the difference between the two `make lib-ci` steps was not traced. Earlier runs of the same kind took 497 s at commit 1ab6797 (386 s for `make lib-ci`, 744 ngspice core-s) and 355 s at commit 400dd28, before the bus-equivalence check and the charge table (255 s for `make lib-ci`).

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
