# CI time on two cores

`.ci/run` was run once on a clean clone of main under `taskset -c 0,1`, with an empty HOME and an empty `build/` (no venv, no cache, no extracted netlists), as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. It ended with exit 0 after 271 s (4 min 31 s wall, 7 min 4 s of user CPU), against the 60-minute bound.

| step | start (s) | length (s) |
|---|---|---|
| install (venv and PyPI packages) | 0 | 46 |
| tests (`make test`, 277 tests, with `signoff extract`) | 46 | 18 |
| characterise the sample from the committed grids (`make lib-ci`) | 64 | 187 |
| own checks (`make check`) | 251 | 9 |
| signoff, delivered library | 260 | 7 |
| signoff, raw library | 267 | 4 |

## Characterisation

The sample is sky130_fd_sc_hd__ebufn_1 and sky130_fd_sc_hd__einvp_2 at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, six cell-corners. Each is characterised from its committed grid, and its unseen points are simulated, the left-out cells and corner included. A deck is one ngspice process that measures a row of up to 8 points.

| cell and corner | ngspice decks | ngspice core-s |
|---|---|---|
| ebufn_1/tt_025C_1v80 | 71 | 39 |
| ebufn_1/ss_125C_1v60 | 70 | 39 |
| ebufn_1/ff_n40C_1v95 | 72 | 42 |
| einvp_2/tt_025C_1v80 | 106 | 84 |
| einvp_2/ss_125C_1v60 | 79 | 54 |
| einvp_2/ff_n40C_1v95 | 107 | 91 |
| all | 505 | 349 |

The command took 354 core-s in all for 349 core-s of ngspice, so the pool's overhead (total CPU over the CPU of the ngspice runs) is 1.012. Each cell-corner stays within the budget of 250 core-s for a committed grid. einvp_2 costs about twice as much as ebufn_1, because its Z falling tables refined to 12 by 12 and more.

## Refined afresh

`make lib` on another clean clone, with an empty cache and 8 workers, refined every grid afresh in 119 s wall (2 min 44 s with the install and extraction). It wrote grids equal to the committed ones (`git diff` of `tests/cases/grids/` was empty), so the refinement is repeatable.

| cell and corner | ngspice decks | ngspice core-s |
|---|---|---|
| ebufn_1/tt_025C_1v80 | 135 | 87 |
| ebufn_1/ss_125C_1v60 | 134 | 82 |
| ebufn_1/ff_n40C_1v95 | 138 | 93 |
| einvp_2/tt_025C_1v80 | 250 | 217 |
| einvp_2/ss_125C_1v60 | 159 | 123 |
| einvp_2/ff_n40C_1v95 | 257 | 236 |
| all | 1073 | 839 |

The command took 853 core-s in all, an overhead of 1.02. Every cell-corner stays within the budget of 900 core-s for a grid refined afresh.
