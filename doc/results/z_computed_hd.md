# Computed driver-off Z charge of hd

Written by `make zcharge-page` at commit 508d497bd1db1b338021f387dbf987c4e05abbb7, from the project's own ngspice runs. Each row compares the threshold charge per volt of Z that `hover_bus.devices.zcharge` computes from the evaluated devices with ngspice's quasi-static threshold charge, the ramp lengthened until no further doubling moves it by 1% and the charge of the DC current at the same Z voltage subtracted. The stack nodes start at the operating point with Z at its starting rail in both. The bound is 5% or 0.2 fF, whichever is larger. The written value is the threshold charge under the 140 ps reference ramp that the library carries, so the gap between it and the quasi-static value is the charge that lags a bus edge.

| cell | corner | A | edge | ngspice (fF) | computed (fF) | error (%) | error (fF) | bound (fF) | written (fF) | settled ramp (ns) | leakage (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 0 | rise | 3.351 | 3.360 | +0.28 | +0.009 | 0.200 | 3.193 | 5 | -0.0000 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 0 | fall | 2.381 | 2.385 | +0.18 | +0.004 | 0.200 | 1.937 | 20 | -0.0000 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 1 | rise | 2.504 | 2.533 | +1.16 | +0.029 | 0.200 | 1.943 | 640 | -0.0012 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 1 | fall | 4.378 | 4.440 | +1.42 | +0.062 | 0.219 | 3.844 | 10 | -0.0000 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 0 | rise | 2.945 | 3.009 | +2.15 | +0.063 | 0.200 | 1.865 | 640 | -0.0024 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 0 | fall | 6.648 | 6.722 | +1.12 | +0.074 | 0.332 | 5.575 | 20 | -0.0000 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 1 | rise | 5.413 | 5.439 | +0.49 | +0.027 | 0.271 | 5.110 | 5 | -0.0000 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 1 | fall | 3.114 | 3.151 | +1.19 | +0.037 | 0.200 | 1.916 | 20 | -0.0001 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 0 | rise | 3.523 | 3.540 | +0.48 | +0.017 | 0.200 | 3.310 | 5 | +0.0000 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 0 | fall | 2.559 | 2.562 | +0.10 | +0.003 | 0.200 | 2.056 | 40 | -0.0003 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 1 | rise | 2.839 | 2.862 | +0.82 | +0.023 | 0.200 | 2.098 | 320 | -0.0040 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 1 | fall | 4.634 | 4.690 | +1.20 | +0.056 | 0.232 | 3.924 | 10 | +0.0001 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 0 | rise | 3.423 | 3.473 | +1.47 | +0.050 | 0.200 | 2.040 | 320 | -0.0070 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 0 | fall | 6.913 | 6.971 | +0.84 | +0.058 | 0.346 | 5.564 | 20 | +0.0003 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 1 | rise | 5.657 | 5.717 | +1.07 | +0.061 | 0.283 | 5.142 | 5 | +0.0001 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 1 | fall | 3.357 | 3.385 | +0.83 | +0.028 | 0.200 | 2.010 | 80 | -0.0020 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 0 | rise | 3.166 | 3.172 | +0.19 | +0.006 | 0.200 | 3.043 | 5 | -0.0000 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 0 | fall | 2.238 | 2.245 | +0.34 | +0.008 | 0.200 | 1.852 | 5 | -0.0000 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 1 | rise | 2.268 | 2.300 | +1.41 | +0.032 | 0.200 | 1.813 | 640 | -0.0012 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 1 | fall | 4.138 | 4.214 | +1.83 | +0.076 | 0.207 | 3.748 | 5 | -0.0000 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 0 | rise | 2.646 | 2.716 | +2.64 | +0.070 | 0.200 | 1.744 | 640 | -0.0023 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 0 | fall | 6.392 | 6.496 | +1.61 | +0.103 | 0.320 | 5.568 | 10 | -0.0000 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 1 | rise | 5.129 | 5.141 | +0.25 | +0.013 | 0.256 | 4.963 | 5 | -0.0000 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 1 | fall | 2.909 | 2.951 | +1.46 | +0.042 | 0.200 | 1.913 | 5 | -0.0000 |

24 rows, 0 past the bound. Worst row of each cell and corner:

| cell | corner | A | edge | error (%) | error (fF) | share of the bound |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 1 | fall | +1.83 | +0.076 | 0.37 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 0 | rise | +2.64 | +0.070 | 0.35 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 1 | fall | +1.20 | +0.056 | 0.24 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 0 | rise | +1.47 | +0.050 | 0.25 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 1 | fall | +1.42 | +0.062 | 0.28 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 0 | rise | +2.15 | +0.063 | 0.32 |

## Start of the stack nodes

The quasi-static threshold charge in ngspice with the stack nodes started three ways: at the operating point (the stated start, used above), at 0 V through `.ic`, and where Z's other rail leaves them (Z held at the other rail, then switched to its starting rail 0.1 ns before the ramp). The spread is the largest less the least. Nothing is chosen among them.

| cell | corner | A | edge | stack nodes at the stated start (V) | operating point (fF) | 0 V (fF) | other rail (fF) | spread (fF) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 0 | rise | a_383_297 1.798, a_531_47 -0.000 | 3.351 | 3.350 | 3.337 | 0.013 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 0 | fall | a_383_297 1.800, a_531_47 1.409 | 2.381 | 2.121 | 2.122 | 0.260 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 1 | rise | a_383_297 0.478, a_531_47 0.000 | 2.504 | 3.063 | 1.753 | 1.310 |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 1 | fall | a_383_297 1.800, a_531_47 0.023 | 4.378 | 4.378 | 4.377 | 0.001 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 0 | rise | a_204_47 0.000, a_215_309 0.478 | 2.945 | 4.079 | 1.427 | 2.652 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 0 | fall | a_204_47 0.023, a_215_309 1.800 | 6.648 | 6.648 | 6.646 | 0.002 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 1 | rise | a_204_47 0.000, a_215_309 1.798 | 5.413 | 5.411 | 5.412 | 0.002 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 1 | fall | a_204_47 1.409, a_215_309 1.800 | 3.114 | 2.247 | 2.155 | 0.959 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 0 | rise | a_383_297 1.594, a_531_47 -0.000 | 3.523 | 3.522 | 3.487 | 0.036 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 0 | fall | a_383_297 1.600, a_531_47 1.282 | 2.559 | 2.195 | 2.181 | 0.378 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 1 | rise | a_383_297 0.367, a_531_47 0.000 | 2.839 | 3.368 | 1.842 | 1.526 |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | 1 | fall | a_383_297 1.600, a_531_47 0.035 | 4.634 | 4.634 | 4.612 | 0.022 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 0 | rise | a_204_47 -0.000, a_215_309 0.366 | 3.423 | 4.462 | 1.433 | 3.030 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 0 | fall | a_204_47 0.021, a_215_309 1.600 | 6.913 | 6.913 | 6.902 | 0.011 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 1 | rise | a_204_47 0.000, a_215_309 1.593 | 5.657 | 5.654 | 5.656 | 0.003 |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | 1 | fall | a_204_47 1.268, a_215_309 1.600 | 3.357 | 2.173 | 2.026 | 1.332 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 0 | rise | a_383_297 1.950, a_531_47 -0.000 | 3.166 | 3.165 | 3.161 | 0.005 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 0 | fall | a_383_297 1.950, a_531_47 1.497 | 2.238 | 2.062 | 2.071 | 0.176 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 1 | rise | a_383_297 0.565, a_531_47 0.000 | 2.268 | 2.823 | 1.732 | 1.090 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 1 | fall | a_383_297 1.950, a_531_47 0.001 | 4.138 | 4.138 | 4.138 | 0.000 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 0 | rise | a_204_47 0.000, a_215_309 0.565 | 2.646 | 3.813 | 1.536 | 2.278 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 0 | fall | a_204_47 0.001, a_215_309 1.950 | 6.392 | 6.392 | 6.392 | 0.000 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 1 | rise | a_204_47 0.000, a_215_309 1.950 | 5.129 | 5.127 | 5.128 | 0.002 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 1 | fall | a_204_47 1.497, a_215_309 1.950 | 2.909 | 2.309 | 2.246 | 0.663 |

## Term at a time

The junction area term of one nfet on Z, from the card's cj, mj and pb and the drawn area alone, and its overlap term, cgdo or cgso times the width less twice dwc, against the computation's own terms at one point a cell (tt_025C_1v80). Bound 2%.

| term | device | side | computed (fC) | by hand (fC) | error (%) |
|---|---|---|---|---|---|
| junction area | X5 | drain | 0.28507 | 0.28586 | -0.27 |
| overlap | X5 | drain | 0.14409 | 0.14327 | +0.57 |
| junction area | X1 | source | -0.06746 | -0.06757 | -0.16 |
| overlap | X1 | source | -0.14409 | -0.14327 | +0.57 |

## Runs

0.0 ngspice core-s over 6 cells and corners in this run (a run from the cache counts none).
