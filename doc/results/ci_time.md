# CI time on two cores

`.ci/run` was run once on a clean clone of main at commit 400dd28 under `taskset -c 0,1`, with an empty HOME and an empty `build/` (no venv, no cache, no extracted netlists), as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. It ended with exit 0 after 355 s (5 min 55 s wall, 9 min 24 s of user CPU), against the 60-minute bound. signoff's lock check was not applicable in that run, because the clone had no copy of the locked limits beside it.

| step | start (s) | length (s) |
|---|---|---|
| install (venv and PyPI packages) | 0 | 41 |
| tests (`make test`, 385 tests, with the extraction) | 41 | 33 |
| characterise the sample from the committed grids (`make lib-ci`) | 74 | 255 |
| own checks (`make check`) | 329 | 12 |
| signoff, delivered library | 341 | 9 |
| signoff, raw library | 350 | 5 |

The sample is sky130_fd_sc_hd__ebufn_1 and sky130_fd_sc_hd__einvp_2 at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, six cell-corners, each characterised from its committed grid with its unseen points, the left-out cells and corner included. The ngspice decks and core-seconds of each cell-corner in that run are in Characterisation of hd, section Runs. Each cell-corner stays within the budget of 250 core-s for a committed grid.

## Refined afresh

`make lib` on the same clone at commit 400dd28, with its cache emptied and 8 workers, refined every grid afresh in 157 s wall. The refined grids had the committed grids' points to within 3.0e-15 relative, the round-off of the change between seconds and ns. The committed grids were then written again from that run's results by `hover_bus.characterise.grid_of`, which keeps 12 significant digits, and `make lib-ci` afterwards found all 505 of its decks in the cache, so no deck changed by a character.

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
