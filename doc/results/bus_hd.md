# Bus delay calculator of hd

Written by `make bus-calc-page` at commit 832685a12a9f2bace9ada1bdd9e6291d0847685a, from the calculator and the project's own full-bus ngspice runs of every committed case under `tests/cases/bus/`, at every corner, edge of Z, enable slew and receiver that each case names. The calculator reduces the load at the enabling driver (the wire, and every disabled driver and receiver pin by its branch model) to a π model, finds the effective capacitance by charge matching, looks the enable table up at that capacitance plus the driver's own written Z, and drives the whole RC network with the resulting ramp from the holder's release offset. ngspice runs the full bus with the case's holder. The delay runs from the enable input's 50% crossing to the receiver pin's, and the transition is taken from 20% to 80% over the derate of 1. The error is the calculator's delay less ngspice's, and the gate's bound is 5% of the ngspice delay or 2 ps, whichever is larger.

The lumped delay is the same calculator with every disabled driver, the holder included, as a capacitor of its written Z value for the edge (delivered library, max view) and every receiver pin at its written capacitance, from the same start offset. It shows what the branch models gain over the written values. The delay with written receivers keeps the disabled drivers' branches and puts only the receiver pins at their written capacitance, which gives the receivers' share.

## Worst error per cell and corner

The cell is the enabling driver's. The worst row is the one of largest share of the bound.

| cell | corner | rows | worst error (%) | worst error (ps) | bound there (ps) | where | worst lumped error (%) |
|---|---|---|---|---|---|---|---|
| ebufn_1 | ss_125C_1v60 | 32 | +0.69 | +7.47 | 54.12 | met2_long, Z rise, 10 ps, far | +5.49 |
| ebufn_1 | tt_025C_1v80 | 48 | -1.62 | -4.57 | 14.09 | met1_short, Z rise, 122.4745 ps, middle | +10.13 |
| einvp_2 | ss_125C_1v60 | 12 | +1.96 | +3.78 | 9.66 | einvp_ss_buffers, Z fall, 10 ps, far | +5.78 |

## Misses

Every one of the 92 rows lies within the bound.

## Branch models against written values

The range of the delay error over each case's rows: with the pins' branch models, with the receiver pins alone at their written capacitance, and with every pin at its written value (lumped).

| case | rows | calculator error (%) | written receivers error (%) | lumped error (%) | lumped rows past the bound |
|---|---|---|---|---|---|
| default | 24 | -0.43 to +1.27 | -1.07 to -0.15 | +0.56 to +5.83 | 6 |
| einvp_ss_buffers | 12 | -0.00 to +1.96 | -0.15 to +1.73 | +2.32 to +5.78 | 4 |
| met1_short | 4 | -1.62 to -1.26 | -2.26 to -1.40 | -2.86 to +4.57 | 0 |
| met2_long | 8 | +0.05 to +1.20 | -0.12 to +0.28 | -0.87 to +1.99 | 0 |
| met3_long | 8 | +0.01 to +0.73 | -0.73 to +0.00 | -1.37 to +3.41 | 0 |
| met3_wide | 8 | -0.63 to -0.45 | -1.36 to -0.98 | -2.87 to -2.45 | 0 |
| one_driver | 16 | -0.14 to +0.09 | -0.93 to -0.07 | -0.93 to -0.07 | 0 |
| six_drivers | 12 | +0.30 to +1.53 | -1.22 to +0.50 | -2.20 to +10.13 | 6 |

## Cases held back

A case whose net holds a pin model that the model file leaves out has neither a settle time nor a branch, so neither ngspice nor the calculator runs it. Each stands in `signoff/pending` by the row of that pin model.

| case | reason |
|---|---|
| einvp_ss | einvp_ss/ss_125C_1v60/near: the models of ss_125C_1v60 leave einvp_2 pin A out, because its fit missed: hd/einvp_2/ss_125C_1v60/A/TE=1/rise: fit residual +0.2563 fF at 0.03 ns, past the limit of 0.2 fF on 3.456 fF (Ca 3.682 fF, Cb 1.935 fF, tau 0.4655 ns) |
| mixed_cells | mixed_cells/ss_125C_1v60/far: the models of ss_125C_1v60 leave einvp_2 pin A out, because its fit missed: hd/einvp_2/ss_125C_1v60/A/TE=1/rise: fit residual +0.2563 fF at 0.03 ns, past the limit of 0.2 fF on 3.456 fF (Ca 3.682 fF, Cb 1.935 fF, tau 0.4655 ns) |

## Cases

### default

4 drivers (ebufn_1) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by d3, A while disabled: d1 0, d2 1, d3 0, from `tests/cases/bus/default.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | 39.498 | 3.193 | 36.262 | 604.54 | 800.72 | -16.592 | -17.044 | 36.112 |
| tt_025C_1v80 | rise | 122.4745 | 39.498 | 3.193 | 36.262 | 653.68 | 800.72 | -16.592 | -17.044 | 36.112 |
| tt_025C_1v80 | rise | 650.7428 | 39.498 | 3.193 | 36.262 | 857.59 | 804.46 | -16.592 | -17.044 | 36.113 |
| tt_025C_1v80 | fall | 10 | 41.802 | 3.844 | 34.329 | 262.93 | 263.73 | +31.671 | +30.730 | 37.354 |
| tt_025C_1v80 | fall | 122.4745 | 41.802 | 3.844 | 34.329 | 313.08 | 263.74 | +31.671 | +30.730 | 37.354 |
| tt_025C_1v80 | fall | 650.7428 | 41.802 | 3.844 | 34.331 | 471.67 | 265.40 | +31.671 | +30.730 | 37.357 |
| ss_125C_1v60 | rise | 10 | 39.844 | 3.310 | 36.171 | 838.93 | 1099.11 | -14.119 | -14.668 | 36.369 |
| ss_125C_1v60 | rise | 122.4745 | 39.844 | 3.310 | 36.171 | 891.02 | 1099.11 | -14.119 | -14.668 | 36.369 |
| ss_125C_1v60 | rise | 650.7428 | 39.844 | 3.310 | 36.171 | 1093.77 | 1100.48 | -14.119 | -14.668 | 36.370 |
| ss_125C_1v60 | fall | 10 | 42.079 | 3.924 | 35.078 | 443.30 | 464.97 | +25.484 | +24.550 | 37.749 |
| ss_125C_1v60 | fall | 122.4745 | 42.079 | 3.924 | 35.078 | 493.40 | 464.98 | +25.484 | +24.550 | 37.749 |
| ss_125C_1v60 | fall | 650.7428 | 42.079 | 3.924 | 35.079 | 678.50 | 466.10 | +25.484 | +24.550 | 37.749 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | near | 610.95 | 793.41 | 603.27 | 815.37 | +1.27 | +7.67 | 30.16 | -2.69 | -1.05 | 608.65 | +0.89 |
| tt_025C_1v80 | rise | 10 | far | 615.85 | 793.49 | 608.27 | 815.35 | +1.25 | +7.58 | 30.41 | -2.68 | -1.07 | 613.64 | +0.88 |
| tt_025C_1v80 | rise | 122.4745 | near | 660.09 | 793.41 | 652.16 | 815.37 | +1.22 | +7.93 | 32.61 | -2.69 | -0.93 | 657.80 | +0.86 |
| tt_025C_1v80 | rise | 122.4745 | far | 665.00 | 793.49 | 657.16 | 815.35 | +1.19 | +7.84 | 32.86 | -2.68 | -0.95 | 662.78 | +0.86 |
| tt_025C_1v80 | rise | 650.7428 | near | 864.03 | 797.12 | 856.19 | 816.61 | +0.92 | +7.84 | 42.81 | -2.39 | -0.72 | 861.74 | +0.65 |
| tt_025C_1v80 | rise | 650.7428 | far | 868.93 | 797.20 | 861.18 | 816.60 | +0.90 | +7.75 | 43.06 | -2.38 | -0.74 | 866.73 | +0.64 |
| tt_025C_1v80 | fall | 10 | near | 267.04 | 259.18 | 268.18 | 277.38 | -0.43 | -1.14 | 13.41 | -6.56 | -0.51 | 283.57 | +5.74 |
| tt_025C_1v80 | fall | 10 | far | 271.81 | 259.24 | 272.94 | 277.86 | -0.41 | -1.13 | 13.65 | -6.70 | -0.50 | 288.85 | +5.83 |
| tt_025C_1v80 | fall | 122.4745 | near | 317.19 | 259.18 | 318.09 | 277.38 | -0.28 | -0.90 | 15.90 | -6.56 | -0.36 | 333.73 | +4.91 |
| tt_025C_1v80 | fall | 122.4745 | far | 321.96 | 259.24 | 322.86 | 277.87 | -0.28 | -0.89 | 16.14 | -6.70 | -0.35 | 339.00 | +5.00 |
| tt_025C_1v80 | fall | 650.7428 | near | 475.81 | 260.82 | 476.78 | 278.68 | -0.20 | -0.97 | 23.84 | -6.41 | -0.25 | 492.39 | +3.27 |
| tt_025C_1v80 | fall | 650.7428 | far | 480.58 | 260.88 | 481.54 | 279.18 | -0.20 | -0.96 | 24.08 | -6.56 | -0.25 | 497.66 | +3.35 |
| ss_125C_1v60 | rise | 10 | near | 847.31 | 1089.50 | 845.54 | 1137.27 | +0.21 | +1.77 | 42.28 | -4.20 | -0.88 | 851.51 | +0.71 |
| ss_125C_1v60 | rise | 10 | far | 853.07 | 1089.58 | 851.28 | 1137.28 | +0.21 | +1.79 | 42.56 | -4.19 | -0.88 | 857.34 | +0.71 |
| ss_125C_1v60 | rise | 122.4745 | near | 899.41 | 1089.50 | 897.33 | 1137.27 | +0.23 | +2.07 | 44.87 | -4.20 | -0.80 | 903.60 | +0.70 |
| ss_125C_1v60 | rise | 122.4745 | far | 905.16 | 1089.58 | 903.07 | 1137.28 | +0.23 | +2.09 | 45.15 | -4.19 | -0.80 | 909.44 | +0.70 |
| ss_125C_1v60 | rise | 650.7428 | near | 1102.16 | 1090.86 | 1100.18 | 1137.26 | +0.18 | +1.98 | 55.01 | -4.08 | -0.66 | 1106.36 | +0.56 |
| ss_125C_1v60 | rise | 650.7428 | far | 1107.92 | 1090.95 | 1105.92 | 1137.28 | +0.18 | +2.00 | 55.30 | -4.07 | -0.66 | 1112.19 | +0.57 |
| ss_125C_1v60 | fall | 10 | near | 449.74 | 457.69 | 450.31 | 486.56 | -0.13 | -0.57 | 22.52 | -5.93 | -0.30 | 474.70 | +5.42 |
| ss_125C_1v60 | fall | 10 | far | 455.35 | 457.74 | 455.83 | 487.17 | -0.11 | -0.48 | 22.79 | -6.04 | -0.28 | 480.86 | +5.49 |
| ss_125C_1v60 | fall | 122.4745 | near | 499.83 | 457.69 | 500.12 | 486.56 | -0.06 | -0.28 | 25.01 | -5.93 | -0.21 | 524.80 | +4.93 |
| ss_125C_1v60 | fall | 122.4745 | far | 505.45 | 457.74 | 505.64 | 487.17 | -0.04 | -0.19 | 25.28 | -6.04 | -0.20 | 530.96 | +5.01 |
| ss_125C_1v60 | fall | 650.7428 | near | 684.95 | 458.79 | 685.29 | 487.30 | -0.05 | -0.34 | 34.26 | -5.85 | -0.16 | 709.93 | +3.60 |
| ss_125C_1v60 | fall | 650.7428 | far | 690.57 | 458.84 | 690.81 | 487.92 | -0.04 | -0.24 | 34.54 | -5.96 | -0.15 | 716.09 | +3.66 |

### einvp_ss_buffers

3 drivers (einvp_2) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by d2, A while disabled: d1 0, d2 1, from `tests/cases/bus/einvp_ss_buffers.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | rise | 10 | 42.030 | 5.142 | 35.073 | 506.78 | 553.91 | -14.181 | -13.286 | 36.546 |
| ss_125C_1v60 | rise | 122.4745 | 42.030 | 5.142 | 35.073 | 553.63 | 553.91 | -14.181 | -13.286 | 36.546 |
| ss_125C_1v60 | rise | 650.7428 | 42.030 | 5.142 | 35.073 | 698.31 | 554.36 | -14.181 | -13.286 | 36.546 |
| ss_125C_1v60 | fall | 10 | 43.075 | 5.564 | 35.270 | 186.47 | 231.98 | +40.139 | +36.570 | 36.653 |
| ss_125C_1v60 | fall | 122.4745 | 43.075 | 5.564 | 35.270 | 227.71 | 232.19 | +40.139 | +36.570 | 36.654 |
| ss_125C_1v60 | fall | 650.7428 | 43.075 | 5.564 | 35.279 | 385.86 | 280.37 | +40.139 | +36.570 | 36.795 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | rise | 10 | near | 511.19 | 549.04 | 502.01 | 591.93 | +1.83 | +9.18 | 25.10 | -7.25 | +0.12 | 527.32 | +5.04 |
| ss_125C_1v60 | rise | 10 | far | 517.10 | 549.09 | 507.60 | 591.78 | +1.87 | +9.50 | 25.38 | -7.21 | +0.18 | 533.48 | +5.10 |
| ss_125C_1v60 | rise | 122.4745 | near | 558.04 | 549.05 | 548.66 | 591.93 | +1.71 | +9.38 | 27.43 | -7.24 | +0.15 | 574.17 | +4.65 |
| ss_125C_1v60 | rise | 122.4745 | far | 563.95 | 549.09 | 554.26 | 591.78 | +1.75 | +9.69 | 27.71 | -7.21 | +0.20 | 580.33 | +4.70 |
| ss_125C_1v60 | rise | 650.7428 | near | 702.72 | 549.49 | 693.37 | 592.27 | +1.35 | +9.35 | 34.67 | -7.22 | +0.11 | 718.86 | +3.68 |
| ss_125C_1v60 | rise | 650.7428 | far | 708.63 | 549.54 | 698.96 | 592.12 | +1.38 | +9.67 | 34.95 | -7.19 | +0.15 | 725.03 | +3.73 |
| ss_125C_1v60 | fall | 10 | near | 191.56 | 226.31 | 188.03 | 236.99 | +1.88 | +3.53 | 9.40 | -4.51 | +1.65 | 198.10 | +5.35 |
| ss_125C_1v60 | fall | 10 | far | 197.04 | 226.39 | 193.26 | 237.93 | +1.96 | +3.78 | 9.66 | -4.85 | +1.73 | 204.42 | +5.78 |
| ss_125C_1v60 | fall | 122.4745 | near | 232.80 | 226.51 | 229.15 | 236.96 | +1.60 | +3.66 | 11.46 | -4.41 | +1.41 | 239.34 | +4.45 |
| ss_125C_1v60 | fall | 122.4745 | far | 238.28 | 226.60 | 234.37 | 237.91 | +1.67 | +3.91 | 11.72 | -4.76 | +1.48 | 245.67 | +4.82 |
| ss_125C_1v60 | fall | 650.7428 | near | 391.94 | 273.51 | 391.95 | 280.15 | -0.00 | -0.02 | 19.60 | -2.37 | -0.15 | 401.06 | +2.32 |
| ss_125C_1v60 | fall | 650.7428 | far | 397.42 | 273.58 | 397.17 | 281.12 | +0.06 | +0.25 | 19.86 | -2.68 | -0.08 | 407.38 | +2.57 |

### met1_short

2 drivers (ebufn_1) on 50 um of met1 0.14 um wide, enabled at d0 (0 um), held by d1, A while disabled: d1 0, from `tests/cases/bus/met1_short.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | 13.982 | 3.193 | 10.999 | 271.52 | 275.89 | -44.602 | -46.768 | 10.776 |
| tt_025C_1v80 | fall | 122.4745 | 14.983 | 3.844 | 9.259 | 177.85 | 85.67 | +99.334 | +92.410 | 11.099 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | middle | 277.30 | 269.22 | 281.88 | 285.40 | -1.62 | -4.57 | 14.09 | -5.67 | -2.26 | 273.83 | -2.85 |
| tt_025C_1v80 | rise | 122.4745 | far | 277.44 | 269.23 | 282.01 | 285.37 | -1.62 | -4.57 | 14.10 | -5.66 | -2.26 | 273.96 | -2.86 |
| tt_025C_1v80 | fall | 122.4745 | middle | 181.77 | 81.19 | 184.10 | 94.29 | -1.26 | -2.33 | 9.20 | -13.89 | -1.40 | 192.49 | +4.56 |
| tt_025C_1v80 | fall | 122.4745 | far | 181.87 | 81.19 | 184.21 | 94.34 | -1.27 | -2.34 | 9.21 | -13.94 | -1.40 | 192.63 | +4.57 |

### met2_long

2 drivers (ebufn_1) on 560 um of met2 0.14 um wide, enabled at d0 (0 um), held by an ideal source, A while disabled: d1 1, from `tests/cases/bus/met2_long.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | 51.684 | 3.193 | 47.624 | 776.35 | 1036.64 | +0.000 | +0.000 | 48.017 |
| tt_025C_1v80 | rise | 1500 | 51.684 | 3.193 | 47.626 | 1349.72 | 1087.23 | +0.000 | +0.000 | 48.039 |
| tt_025C_1v80 | fall | 10 | 52.836 | 3.844 | 47.974 | 335.99 | 361.30 | +0.000 | +0.000 | 47.582 |
| tt_025C_1v80 | fall | 1500 | 52.836 | 3.844 | 47.988 | 708.32 | 364.56 | +0.000 | +0.000 | 47.594 |
| ss_125C_1v60 | rise | 10 | 51.857 | 3.310 | 47.481 | 1075.50 | 1420.97 | +0.000 | +0.000 | 48.147 |
| ss_125C_1v60 | rise | 1500 | 51.857 | 3.310 | 47.484 | 1650.06 | 1441.82 | +0.000 | +0.000 | 48.153 |
| ss_125C_1v60 | fall | 10 | 52.975 | 3.924 | 48.724 | 568.53 | 633.31 | +0.000 | +0.000 | 48.111 |
| ss_125C_1v60 | fall | 1500 | 52.975 | 3.924 | 48.729 | 980.50 | 635.86 | +0.000 | +0.000 | 48.115 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | far | 788.77 | 1036.81 | 779.44 | 1080.96 | +1.20 | +9.32 | 38.97 | -4.08 | +0.28 | 794.85 | +1.98 |
| tt_025C_1v80 | rise | 1500 | far | 1362.14 | 1087.41 | 1356.48 | 1121.34 | +0.42 | +5.66 | 67.82 | -3.03 | -0.12 | 1368.61 | +0.89 |
| tt_025C_1v80 | fall | 10 | far | 348.77 | 361.31 | 348.58 | 369.79 | +0.05 | +0.19 | 17.43 | -2.29 | +0.02 | 346.52 | -0.59 |
| tt_025C_1v80 | fall | 1500 | far | 721.10 | 364.57 | 720.70 | 371.92 | +0.06 | +0.40 | 36.03 | -1.98 | +0.04 | 718.84 | -0.26 |
| ss_125C_1v60 | rise | 10 | far | 1089.88 | 1421.16 | 1082.41 | 1493.67 | +0.69 | +7.47 | 54.12 | -4.85 | +0.23 | 1103.98 | +1.99 |
| ss_125C_1v60 | rise | 1500 | far | 1664.43 | 1442.01 | 1656.97 | 1511.68 | +0.45 | +7.46 | 82.85 | -4.61 | +0.15 | 1678.78 | +1.32 |
| ss_125C_1v60 | fall | 10 | far | 583.42 | 633.32 | 582.65 | 639.83 | +0.13 | +0.78 | 29.13 | -1.02 | +0.08 | 577.56 | -0.87 |
| ss_125C_1v60 | fall | 1500 | far | 995.40 | 635.87 | 994.33 | 642.16 | +0.11 | +1.07 | 49.72 | -0.98 | +0.07 | 989.51 | -0.48 |

### met3_long

3 drivers (ebufn_1) on 440 um of met3 0.3 um wide, enabled at d0 (0 um), held by d2, A while disabled: d1 1, d2 1, from `tests/cases/bus/met3_long.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 650.7428 | 52.294 | 3.844 | 49.093 | 550.91 | 370.52 | +7.290 | +7.050 | 48.258 |
| tt_025C_1v80 | rise | 650.7428 | 50.642 | 3.193 | 45.930 | 1003.96 | 1004.14 | -8.492 | -8.459 | 47.385 |
| ss_125C_1v60 | fall | 650.7428 | 52.492 | 3.924 | 49.702 | 812.75 | 645.76 | +6.402 | +6.190 | 48.434 |
| ss_125C_1v60 | rise | 650.7428 | 50.871 | 3.310 | 45.734 | 1293.94 | 1371.68 | -1.414 | -1.091 | 47.505 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 650.7428 | near | 552.20 | 369.02 | 552.16 | 359.73 | +0.01 | +0.04 | 27.61 | +2.58 | -0.04 | 547.69 | -0.81 |
| tt_025C_1v80 | fall | 650.7428 | far | 554.02 | 369.02 | 553.83 | 359.58 | +0.03 | +0.19 | 27.69 | +2.63 | -0.01 | 549.46 | -0.79 |
| tt_025C_1v80 | rise | 650.7428 | near | 1007.93 | 999.43 | 1000.58 | 1072.07 | +0.73 | +7.35 | 50.03 | -6.78 | -0.72 | 1030.07 | +2.95 |
| tt_025C_1v80 | rise | 650.7428 | far | 1009.54 | 999.45 | 1002.28 | 1072.33 | +0.72 | +7.26 | 50.11 | -6.80 | -0.73 | 1031.78 | +2.94 |
| ss_125C_1v60 | fall | 650.7428 | near | 814.94 | 643.19 | 814.43 | 626.61 | +0.06 | +0.51 | 40.72 | +2.65 | -0.02 | 803.26 | -1.37 |
| ss_125C_1v60 | fall | 650.7428 | far | 817.15 | 643.19 | 816.46 | 626.45 | +0.08 | +0.68 | 40.82 | +2.67 | +0.00 | 805.37 | -1.36 |
| ss_125C_1v60 | rise | 650.7428 | near | 1294.99 | 1370.47 | 1288.19 | 1490.28 | +0.53 | +6.80 | 64.41 | -8.04 | -0.29 | 1332.11 | +3.41 |
| ss_125C_1v60 | rise | 650.7428 | far | 1296.93 | 1370.51 | 1290.21 | 1490.62 | +0.52 | +6.72 | 64.51 | -8.06 | -0.30 | 1334.16 | +3.41 |

### met3_wide

5 drivers (ebufn_1) on 250 um of met3 0.6 um wide, enabled at d4 (250 um), held by d0, A while disabled: d0 0, d1 0, d2 0, d3 0, from `tests/cases/bus/met3_wide.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | 41.675 | 3.193 | 39.350 | 651.23 | 864.84 | -15.364 | -15.489 | 38.467 |
| tt_025C_1v80 | rise | 122.4745 | 41.675 | 3.193 | 39.350 | 700.38 | 864.84 | -15.364 | -15.489 | 38.467 |
| ss_125C_1v60 | rise | 10 | 42.137 | 3.310 | 39.848 | 915.85 | 1203.75 | -13.089 | -13.191 | 38.814 |
| ss_125C_1v60 | rise | 122.4745 | 42.137 | 3.310 | 39.848 | 967.94 | 1203.75 | -13.089 | -13.191 | 38.814 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | near | 657.36 | 857.52 | 661.53 | 827.12 | -0.63 | -4.17 | 33.08 | +3.68 | -1.36 | 643.87 | -2.67 |
| tt_025C_1v80 | rise | 10 | far | 657.76 | 857.52 | 661.92 | 827.04 | -0.63 | -4.17 | 33.10 | +3.69 | -1.36 | 644.26 | -2.67 |
| tt_025C_1v80 | rise | 122.4745 | near | 706.51 | 857.52 | 710.42 | 827.12 | -0.55 | -3.92 | 35.52 | +3.68 | -1.23 | 693.02 | -2.45 |
| tt_025C_1v80 | rise | 122.4745 | far | 706.90 | 857.52 | 710.82 | 827.05 | -0.55 | -3.91 | 35.54 | +3.68 | -1.23 | 693.40 | -2.45 |
| ss_125C_1v60 | rise | 10 | near | 924.02 | 1193.99 | 928.80 | 1151.23 | -0.51 | -4.78 | 46.44 | +3.71 | -1.07 | 902.19 | -2.87 |
| ss_125C_1v60 | rise | 10 | far | 924.50 | 1193.99 | 929.26 | 1151.15 | -0.51 | -4.76 | 46.46 | +3.72 | -1.07 | 902.65 | -2.86 |
| ss_125C_1v60 | rise | 122.4745 | near | 976.11 | 1193.98 | 980.60 | 1151.23 | -0.46 | -4.48 | 49.03 | +3.71 | -0.98 | 954.28 | -2.68 |
| ss_125C_1v60 | rise | 122.4745 | far | 976.59 | 1193.99 | 981.05 | 1151.15 | -0.45 | -4.46 | 49.05 | +3.72 | -0.98 | 954.75 | -2.68 |

### one_driver

1 drivers (ebufn_1) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by an ideal source, from `tests/cases/bus/one_driver.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 10 | 30.268 | 3.844 | 26.056 | 218.52 | 204.74 | +0.000 | +0.000 | 26.030 |
| tt_025C_1v80 | fall | 650.7428 | 30.268 | 3.844 | 26.061 | 426.98 | 207.10 | +0.000 | +0.000 | 26.035 |
| tt_025C_1v80 | rise | 10 | 29.918 | 3.193 | 26.840 | 462.04 | 605.05 | +0.000 | +0.000 | 26.587 |
| tt_025C_1v80 | rise | 650.7428 | 29.918 | 3.193 | 26.844 | 714.47 | 614.64 | +0.000 | +0.000 | 26.589 |
| ss_125C_1v60 | fall | 10 | 30.306 | 3.924 | 26.164 | 361.49 | 355.00 | +0.000 | +0.000 | 26.120 |
| ss_125C_1v60 | fall | 650.7428 | 30.306 | 3.924 | 26.165 | 596.66 | 356.58 | +0.000 | +0.000 | 26.121 |
| ss_125C_1v60 | rise | 10 | 29.914 | 3.310 | 26.694 | 640.71 | 829.42 | +0.000 | +0.000 | 26.489 |
| ss_125C_1v60 | rise | 650.7428 | 29.914 | 3.310 | 26.694 | 895.39 | 831.73 | +0.000 | +0.000 | 26.490 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 10 | middle | 221.28 | 204.74 | 221.57 | 212.38 | -0.13 | -0.29 | 11.08 | -3.60 | -0.19 | 221.14 | -0.19 |
| tt_025C_1v80 | fall | 10 | far | 222.27 | 204.75 | 222.58 | 212.51 | -0.14 | -0.31 | 11.13 | -3.65 | -0.21 | 222.12 | -0.21 |
| tt_025C_1v80 | fall | 650.7428 | middle | 429.75 | 207.11 | 429.88 | 214.44 | -0.03 | -0.13 | 21.49 | -3.42 | -0.07 | 429.60 | -0.07 |
| tt_025C_1v80 | fall | 650.7428 | far | 430.74 | 207.11 | 430.89 | 214.58 | -0.04 | -0.16 | 21.54 | -3.48 | -0.07 | 430.59 | -0.07 |
| tt_025C_1v80 | rise | 10 | middle | 464.89 | 605.11 | 465.22 | 625.77 | -0.07 | -0.33 | 23.26 | -3.30 | -0.91 | 461.00 | -0.91 |
| tt_025C_1v80 | rise | 10 | far | 465.93 | 605.14 | 466.33 | 625.76 | -0.09 | -0.40 | 23.32 | -3.29 | -0.93 | 462.01 | -0.93 |
| tt_025C_1v80 | rise | 650.7428 | middle | 717.32 | 614.71 | 717.67 | 633.00 | -0.05 | -0.35 | 35.88 | -2.89 | -0.60 | 713.37 | -0.60 |
| tt_025C_1v80 | rise | 650.7428 | far | 718.36 | 614.74 | 718.78 | 632.98 | -0.06 | -0.42 | 35.94 | -2.88 | -0.61 | 714.38 | -0.61 |
| ss_125C_1v60 | fall | 10 | middle | 364.70 | 355.01 | 364.96 | 366.41 | -0.07 | -0.26 | 18.25 | -3.11 | -0.19 | 364.28 | -0.19 |
| ss_125C_1v60 | fall | 10 | far | 365.85 | 355.02 | 366.13 | 366.58 | -0.08 | -0.28 | 18.31 | -3.15 | -0.19 | 365.42 | -0.19 |
| ss_125C_1v60 | fall | 650.7428 | middle | 599.87 | 356.59 | 599.87 | 367.82 | -0.00 | -0.01 | 29.99 | -3.05 | -0.07 | 599.45 | -0.07 |
| ss_125C_1v60 | fall | 650.7428 | far | 601.02 | 356.59 | 601.04 | 367.99 | -0.00 | -0.02 | 30.05 | -3.10 | -0.07 | 600.59 | -0.07 |
| ss_125C_1v60 | rise | 10 | middle | 643.98 | 829.47 | 643.51 | 860.87 | +0.07 | +0.47 | 32.18 | -3.65 | -0.60 | 639.66 | -0.60 |
| ss_125C_1v60 | rise | 10 | far | 645.16 | 829.50 | 644.74 | 860.85 | +0.07 | +0.42 | 32.24 | -3.64 | -0.61 | 640.82 | -0.61 |
| ss_125C_1v60 | rise | 650.7428 | middle | 898.67 | 831.78 | 897.87 | 861.72 | +0.09 | +0.79 | 44.89 | -3.47 | -0.39 | 894.33 | -0.39 |
| ss_125C_1v60 | rise | 650.7428 | far | 899.85 | 831.81 | 899.11 | 861.71 | +0.08 | +0.74 | 44.96 | -3.47 | -0.40 | 895.49 | -0.40 |

### six_drivers

6 drivers (ebufn_1) on 400 um of met2 0.14 um wide, enabled at d2 (160 um), held by d0, A while disabled: d0 1, d1 1, d3 1, d4 1, d5 1, from `tests/cases/bus/six_drivers.toml`.

| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) | table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | 55.353 | 3.193 | 47.439 | 822.71 | 1032.81 | -7.963 | -8.095 | 52.047 |
| tt_025C_1v80 | rise | 650.7428 | 55.353 | 3.193 | 47.440 | 1026.82 | 1035.32 | -7.963 | -8.095 | 52.047 |
| tt_025C_1v80 | fall | 122.4745 | 58.808 | 3.844 | 56.735 | 433.07 | 423.96 | +6.302 | +5.930 | 54.611 |
| tt_025C_1v80 | fall | 650.7428 | 58.808 | 3.844 | 56.738 | 591.95 | 424.96 | +6.302 | +5.930 | 54.612 |

| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) | ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) | transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | near | 826.76 | 1028.27 | 814.32 | 1212.24 | +1.53 | +12.44 | 40.72 | -15.18 | -1.18 | 896.82 | +10.13 |
| tt_025C_1v80 | rise | 122.4745 | start | 828.11 | 1028.32 | 815.84 | 1212.73 | +1.50 | +12.27 | 40.79 | -15.21 | -1.21 | 898.36 | +10.11 |
| tt_025C_1v80 | rise | 122.4745 | far | 829.81 | 1028.36 | 817.68 | 1213.30 | +1.48 | +12.13 | 40.88 | -15.24 | -1.22 | 900.29 | +10.10 |
| tt_025C_1v80 | rise | 650.7428 | near | 1030.87 | 1030.76 | 1018.55 | 1212.26 | +1.21 | +12.32 | 50.93 | -14.97 | -0.96 | 1101.00 | +8.10 |
| tt_025C_1v80 | rise | 650.7428 | start | 1032.22 | 1030.81 | 1020.06 | 1212.74 | +1.19 | +12.16 | 51.00 | -15.00 | -0.98 | 1102.54 | +8.09 |
| tt_025C_1v80 | rise | 650.7428 | far | 1033.92 | 1030.85 | 1021.91 | 1213.32 | +1.18 | +12.01 | 51.10 | -15.04 | -0.99 | 1104.47 | +8.08 |
| tt_025C_1v80 | fall | 122.4745 | near | 434.61 | 422.48 | 432.67 | 391.09 | +0.45 | +1.94 | 21.63 | +8.03 | +0.36 | 423.17 | -2.20 |
| tt_025C_1v80 | fall | 122.4745 | start | 436.35 | 422.48 | 434.13 | 390.81 | +0.51 | +2.22 | 21.71 | +8.10 | +0.43 | 424.81 | -2.15 |
| tt_025C_1v80 | fall | 122.4745 | far | 438.53 | 422.48 | 435.98 | 390.43 | +0.59 | +2.55 | 21.80 | +8.21 | +0.50 | 426.87 | -2.09 |
| tt_025C_1v80 | fall | 650.7428 | near | 593.49 | 423.47 | 591.70 | 391.80 | +0.30 | +1.80 | 29.58 | +8.08 | +0.24 | 582.02 | -1.63 |
| tt_025C_1v80 | fall | 650.7428 | start | 595.24 | 423.48 | 593.15 | 391.53 | +0.35 | +2.08 | 29.66 | +8.16 | +0.29 | 583.66 | -1.60 |
| tt_025C_1v80 | fall | 650.7428 | far | 597.41 | 423.48 | 595.00 | 391.15 | +0.41 | +2.41 | 29.75 | +8.26 | +0.34 | 585.72 | -1.56 |

## Runs

The calculator's time is its own, three solutions a configuration (branch models, written receivers and lumped values). A full-bus job that the cache holds counts no ngspice core-s in this run.

| case | configurations | calculator (ms) | ngspice jobs | from the cache | ngspice core-s in this run |
|---|---|---|---|---|---|
| default | 12 | 173 | 28 | 28 | 0.0 |
| einvp_ss_buffers | 6 | 78 | 14 | 14 | 0.0 |
| met1_short | 2 | 17 | 6 | 6 | 0.0 |
| met2_long | 8 | 163 | 16 | 16 | 0.0 |
| met3_long | 4 | 68 | 12 | 12 | 0.0 |
| met3_wide | 4 | 57 | 10 | 10 | 0.0 |
| one_driver | 8 | 102 | 16 | 16 | 0.0 |
| six_drivers | 4 | 74 | 10 | 10 | 0.0 |
