# Full-bus reference of hd

Written by `make bus-page` at commit e06fb9aa091d064f2c711298d41a0ad286e7c382, from the project's own ngspice runs of every committed case under `tests/cases/bus/`. Each case runs at every corner, edge and enable slew that it names, twice: once with the case's holder and once with the bus held at its starting rail by an ideal switch until just before the enable ramp, every disabled driver at its case A throughout (the switch run). The delay runs from the enable input's 50% crossing to the receiver pin's 50% crossing, and each transition is taken from 20% to 80%. The start is the bus voltage at the start of the enable ramp less the starting rail, and the drift is its change over the last 1 ns before it. The release shift is the holder run's delay less the switch run's. The far driver is the one farthest along the wire from the enabling driver, and its transition is that of its own Z. A case with an ideal-source holder runs one deck for both, so its release shift is zero.

The holder's sequence and the edge run with breakpoints every 4 ps, and the settle between them at a largest step of 50 ps.

## Summary

| case | corners | runs | worst drift (mV) | worst switch-run drift (mV) | worst release shift (ps) | worst release shift (%) | failed runs |
|---|---|---|---|---|---|---|---|
| default | tt_025C_1v80, ss_125C_1v60 | 24 | -0.0270 | +0.0003 | +14.32 | +1.32 | 0 |
| einvp_ss_buffers | ss_125C_1v60 | 12 | -0.0370 | +0.0003 | +9.25 | +2.42 | 0 |
| met1_short | tt_025C_1v80 | 4 | -0.0460 | +0.0001 | +9.91 | +3.64 | 0 |
| met2_long | tt_025C_1v80, ss_125C_1v60 | 16 | +0.0002 | +0.0002 | +0.00 | +0.00 | 0 |
| met3_long | tt_025C_1v80, ss_125C_1v60 | 8 | +0.0387 | +0.0002 | +6.27 | +0.63 | 0 |
| met3_wide | tt_025C_1v80, ss_125C_1v60 | 8 | +0.0127 | +0.0002 | +14.30 | +1.48 | 0 |
| one_driver | tt_025C_1v80, ss_125C_1v60 | 16 | +0.0001 | +0.0001 | +0.00 | +0.00 | 0 |
| six_drivers | tt_025C_1v80 | 8 | +0.0217 | +0.0001 | +6.14 | +0.61 | 0 |
| einvp_ss | held back by a pin model left out | 0 | - | - | - | - | - |
| mixed_cells | held back by a pin model left out | 0 | - | - | - | - | - |

The largest drift of a holder run is -0.0460 mV (met1_short, tt_025C_1v80, Z fall, 122.4745 ps, middle), and the largest release shift +14.32 ps, +1.32% of the switch run's delay (default, ss_125C_1v60, Z rise, 650.7428 ps, near).

## Time steps

The default case at tt_025C_1v80 and 122.4745 ps, with its holder, run three ways: as above, with the fine step halved to 2 ps, and with the settle at the fine step of 4 ps instead of 50 ps. Halving the step must move no delay by more than 0.1 ps, and the fine settle must move the start voltage by no more than 0.5 mV.

| edge | delay shift, step halved (ps) | transition shift, step halved (ps) | start shift, settle at the fine step (mV) | delay within the limit | start within the limit |
|---|---|---|---|---|---|
| rise | 0.0010 | 0.0040 | 0.0000 | yes | yes |
| fall | 0.0030 | 0.0060 | 0.0000 | yes | yes |

At the case's own settle of 1 ns the breakpoints of the holder's sequence run on into those of the edge, so the whole settle already runs at the fine step and the start shift above says nothing of the coarse step. The coarse step is therefore tried on the same runs with a settle of 60 ns, as long as the slowest pins are expected to need. ngspice prints the start to 6 significant digits, so the shift is resolved to 10 uV or better.

| edge | settle (ns) | start, coarse settle (mV from the rail) | start, fine settle (mV from the rail) | start shift (mV) | drift over the last ns (mV) | within the limit |
|---|---|---|---|---|---|---|
| rise | 60 | -17.02 | -17.02 | 0.0000 | +0.0009 | yes |
| fall | 60 | +30.47 | +30.47 | 0.0000 | -0.0090 | yes |

## Release charge

The holder's release charge from the release deck (Z held at the starting rail by an ideal source through the holder's disable and A move), taken at the first point of its curve at or after the case's settle time. A positive charge raises the bus. The curve has points at 1 ns after the A move and at each doubling of that up to 256 ns, and the charge is settled at the first point from which every later one stays within 1% of it (or 0.01 fC).

| case | corner | edge | holder | A | settle (ns) | charge at the settle (fC) | taken at (ns) | settled at (ns) | charge at 256 ns (fC) |
|---|---|---|---|---|---|---|---|---|---|
| default | tt_025C_1v80 | rise | d3 (ebufn_1) | 0 to 0 | 37.9108 | -0.6596 | 64 | 1 | -0.6562 |
| default | tt_025C_1v80 | fall | d3 (ebufn_1) | 1 to 0 | 37.9108 | +1.1921 | 64 | not within the run | +1.1656 |
| default | ss_125C_1v60 | rise | d3 (ebufn_1) | 0 to 0 | 28.845 | -0.5714 | 32 | not within the run | -0.5391 |
| default | ss_125C_1v60 | fall | d3 (ebufn_1) | 1 to 0 | 28.845 | +0.9849 | 32 | not within the run | +0.9393 |
| einvp_ss_buffers | ss_125C_1v60 | rise | d2 (einvp_2) | 1 to 1 | 58.6058 | -0.5682 | 64 | not within the run | -0.5226 |
| einvp_ss_buffers | ss_125C_1v60 | fall | d2 (einvp_2) | 0 to 1 | 58.6058 | +1.6011 | 64 | not within the run | +1.5015 |
| met1_short | tt_025C_1v80 | rise | d1 (ebufn_1) | 0 to 0 | 37.9108 | -0.6596 | 64 | 1 | -0.6562 |
| met1_short | tt_025C_1v80 | fall | d1 (ebufn_1) | 1 to 0 | 37.9108 | +1.1921 | 64 | not within the run | +1.1656 |
| met3_long | tt_025C_1v80 | fall | d2 (ebufn_1) | 1 to 1 | 37.9108 | +0.3680 | 64 | not within the run | +0.3368 |
| met3_long | tt_025C_1v80 | rise | d2 (ebufn_1) | 0 to 1 | 37.9108 | -0.4017 | 64 | not within the run | -0.3601 |
| met3_long | ss_125C_1v60 | fall | d2 (ebufn_1) | 1 to 1 | 28.845 | +0.3337 | 32 | not within the run | +0.2789 |
| met3_long | ss_125C_1v60 | rise | d2 (ebufn_1) | 0 to 1 | 28.845 | -0.0644 | 32 | not within the run | +0.0218 |
| met3_wide | tt_025C_1v80 | rise | d0 (ebufn_1) | 0 to 0 | 37.9108 | -0.6596 | 64 | 1 | -0.6562 |
| met3_wide | ss_125C_1v60 | rise | d0 (ebufn_1) | 0 to 0 | 28.845 | -0.5714 | 32 | not within the run | -0.5391 |
| six_drivers | tt_025C_1v80 | rise | d0 (ebufn_1) | 0 to 1 | 37.9108 | -0.4017 | 64 | not within the run | -0.3601 |
| six_drivers | tt_025C_1v80 | fall | d0 (ebufn_1) | 1 to 1 | 37.9108 | +0.3680 | 64 | not within the run | +0.3368 |

Held by an ideal source, so without a release run: met2_long, one_driver.

## Cases

### default

4 drivers (ebufn_1) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by d3, far driver d3 (300 um), settle 37.91 ns at tt_025C_1v80, 28.84 ns at ss_125C_1v60, from `tests/cases/bus/default.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | near | 603.27 | 815.37 | -17.044 | +0.0009 | 592.96 | +0.000 | +0.0000 | +10.31 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 10 | far | 608.27 | 815.35 | -17.044 | +0.0009 | 597.96 | +0.000 | +0.0000 | +10.31 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 122.4745 | near | 652.16 | 815.37 | -17.044 | +0.0009 | 641.84 | +0.000 | +0.0000 | +10.32 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 122.4745 | far | 657.16 | 815.35 | -17.044 | +0.0009 | 646.84 | +0.000 | +0.0000 | +10.32 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 650.7428 | near | 856.19 | 816.61 | -17.044 | +0.0009 | 845.74 | +0.000 | +0.0000 | +10.45 | 816.60 | 817.19 |
| tt_025C_1v80 | rise | 650.7428 | far | 861.18 | 816.60 | -17.044 | +0.0009 | 850.74 | +0.000 | +0.0000 | +10.45 | 816.60 | 817.19 |
| tt_025C_1v80 | fall | 10 | near | 268.18 | 277.38 | +30.730 | -0.0150 | 261.63 | +0.000 | +0.0000 | +6.55 | 277.86 | 278.52 |
| tt_025C_1v80 | fall | 10 | far | 272.94 | 277.86 | +30.730 | -0.0150 | 266.42 | +0.000 | +0.0000 | +6.52 | 277.86 | 278.52 |
| tt_025C_1v80 | fall | 122.4745 | near | 318.09 | 277.38 | +30.730 | -0.0150 | 311.55 | +0.000 | +0.0000 | +6.55 | 277.87 | 278.52 |
| tt_025C_1v80 | fall | 122.4745 | far | 322.86 | 277.87 | +30.730 | -0.0150 | 316.34 | +0.000 | +0.0000 | +6.52 | 277.87 | 278.52 |
| tt_025C_1v80 | fall | 650.7428 | near | 476.78 | 278.68 | +30.730 | -0.0150 | 470.17 | +0.000 | +0.0000 | +6.61 | 279.18 | 280.00 |
| tt_025C_1v80 | fall | 650.7428 | far | 481.54 | 279.18 | +30.730 | -0.0150 | 474.96 | +0.000 | +0.0000 | +6.58 | 279.18 | 280.00 |
| ss_125C_1v60 | rise | 10 | near | 845.54 | 1137.27 | -14.668 | +0.0141 | 831.30 | +0.000 | +0.0003 | +14.24 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 10 | far | 851.28 | 1137.28 | -14.668 | +0.0141 | 837.04 | +0.000 | +0.0003 | +14.24 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 122.4745 | near | 897.33 | 1137.27 | -14.668 | +0.0141 | 883.09 | +0.000 | +0.0003 | +14.24 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 122.4745 | far | 903.07 | 1137.28 | -14.668 | +0.0141 | 888.83 | +0.000 | +0.0003 | +14.24 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 650.7428 | near | 1100.18 | 1137.26 | -14.668 | +0.0141 | 1085.86 | +0.000 | +0.0003 | +14.32 | 1137.28 | 1137.25 |
| ss_125C_1v60 | rise | 650.7428 | far | 1105.92 | 1137.28 | -14.668 | +0.0141 | 1091.60 | +0.000 | +0.0003 | +14.32 | 1137.28 | 1137.25 |
| ss_125C_1v60 | fall | 10 | near | 450.31 | 486.56 | +24.550 | -0.0270 | 440.05 | +0.000 | +0.0000 | +10.26 | 487.17 | 488.61 |
| ss_125C_1v60 | fall | 10 | far | 455.83 | 487.17 | +24.550 | -0.0270 | 445.59 | +0.000 | +0.0000 | +10.24 | 487.17 | 488.61 |
| ss_125C_1v60 | fall | 122.4745 | near | 500.12 | 486.56 | +24.550 | -0.0270 | 489.85 | +0.000 | +0.0000 | +10.26 | 487.17 | 488.61 |
| ss_125C_1v60 | fall | 122.4745 | far | 505.64 | 487.17 | +24.550 | -0.0270 | 495.40 | +0.000 | +0.0000 | +10.24 | 487.17 | 488.61 |
| ss_125C_1v60 | fall | 650.7428 | near | 685.29 | 487.30 | +24.550 | -0.0270 | 675.01 | +0.000 | +0.0000 | +10.28 | 487.92 | 489.47 |
| ss_125C_1v60 | fall | 650.7428 | far | 690.81 | 487.92 | +24.550 | -0.0270 | 680.55 | +0.000 | +0.0000 | +10.26 | 487.92 | 489.47 |

### einvp_ss_buffers

3 drivers (einvp_2) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by d2, far driver d2 (300 um), settle 58.61 ns at ss_125C_1v60, from `tests/cases/bus/einvp_ss_buffers.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | rise | 10 | near | 502.01 | 591.93 | -13.286 | +0.0194 | 495.62 | +0.000 | +0.0003 | +6.39 | 591.78 | 591.75 |
| ss_125C_1v60 | rise | 10 | far | 507.60 | 591.78 | -13.286 | +0.0194 | 501.22 | +0.000 | +0.0003 | +6.39 | 591.78 | 591.75 |
| ss_125C_1v60 | rise | 122.4745 | near | 548.66 | 591.93 | -13.286 | +0.0194 | 542.28 | +0.000 | +0.0003 | +6.38 | 591.78 | 591.75 |
| ss_125C_1v60 | rise | 122.4745 | far | 554.26 | 591.78 | -13.286 | +0.0194 | 547.87 | +0.000 | +0.0003 | +6.39 | 591.78 | 591.75 |
| ss_125C_1v60 | rise | 650.7428 | near | 693.37 | 592.27 | -13.286 | +0.0194 | 686.98 | +0.000 | +0.0003 | +6.39 | 592.12 | 592.12 |
| ss_125C_1v60 | rise | 650.7428 | far | 698.96 | 592.12 | -13.286 | +0.0194 | 692.57 | +0.000 | +0.0003 | +6.39 | 592.12 | 592.12 |
| ss_125C_1v60 | fall | 10 | near | 188.03 | 236.99 | +36.570 | -0.0370 | 180.40 | +0.000 | +0.0000 | +7.64 | 237.93 | 240.03 |
| ss_125C_1v60 | fall | 10 | far | 193.26 | 237.93 | +36.570 | -0.0370 | 185.64 | +0.000 | +0.0000 | +7.62 | 237.93 | 240.03 |
| ss_125C_1v60 | fall | 122.4745 | near | 229.15 | 236.96 | +36.570 | -0.0370 | 221.48 | +0.000 | +0.0000 | +7.67 | 237.91 | 239.99 |
| ss_125C_1v60 | fall | 122.4745 | far | 234.37 | 237.91 | +36.570 | -0.0370 | 226.72 | +0.000 | +0.0000 | +7.65 | 237.91 | 239.99 |
| ss_125C_1v60 | fall | 650.7428 | near | 391.95 | 280.15 | +36.570 | -0.0370 | 382.71 | +0.000 | +0.0000 | +9.25 | 281.12 | 288.23 |
| ss_125C_1v60 | fall | 650.7428 | far | 397.17 | 281.12 | +36.570 | -0.0370 | 387.94 | +0.000 | +0.0000 | +9.23 | 281.12 | 288.23 |

### met1_short

2 drivers (ebufn_1) on 50 um of met1 0.14 um wide, enabled at d0 (0 um), held by d1, far driver d1 (50 um), settle 37.91 ns at tt_025C_1v80, from `tests/cases/bus/met1_short.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | middle | 281.88 | 285.40 | -46.768 | +0.0020 | 271.96 | +0.000 | +0.0001 | +9.91 | 285.37 | 285.31 |
| tt_025C_1v80 | rise | 122.4745 | far | 282.01 | 285.37 | -46.768 | +0.0020 | 272.10 | +0.000 | +0.0001 | +9.91 | 285.37 | 285.31 |
| tt_025C_1v80 | fall | 122.4745 | middle | 184.10 | 94.29 | +92.410 | -0.0460 | 177.94 | +0.000 | +0.0000 | +6.16 | 94.34 | 95.42 |
| tt_025C_1v80 | fall | 122.4745 | far | 184.21 | 94.34 | +92.410 | -0.0460 | 178.05 | +0.000 | +0.0000 | +6.16 | 94.34 | 95.42 |

### met2_long

2 drivers (ebufn_1) on 560 um of met2 0.14 um wide, enabled at d0 (0 um), held by an ideal source, far driver d1 (280 um), settle 37.91 ns at tt_025C_1v80, 28.84 ns at ss_125C_1v60, from `tests/cases/bus/met2_long.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | far | 779.44 | 1080.96 | +0.000 | +0.0000 | 779.44 | +0.000 | +0.0000 | +0.00 | 1081.01 | 1081.01 |
| tt_025C_1v80 | rise | 1500 | far | 1356.48 | 1121.34 | +0.000 | +0.0000 | 1356.48 | +0.000 | +0.0000 | +0.00 | 1121.38 | 1121.38 |
| tt_025C_1v80 | fall | 10 | far | 348.58 | 369.79 | +0.000 | +0.0000 | 348.58 | +0.000 | +0.0000 | +0.00 | 369.43 | 369.43 |
| tt_025C_1v80 | fall | 1500 | far | 720.70 | 371.92 | +0.000 | +0.0000 | 720.70 | +0.000 | +0.0000 | +0.00 | 371.56 | 371.56 |
| ss_125C_1v60 | rise | 10 | far | 1082.41 | 1493.67 | +0.000 | +0.0002 | 1082.41 | +0.000 | +0.0002 | +0.00 | 1493.71 | 1493.71 |
| ss_125C_1v60 | rise | 1500 | far | 1656.97 | 1511.68 | +0.000 | +0.0002 | 1656.97 | +0.000 | +0.0002 | +0.00 | 1511.71 | 1511.71 |
| ss_125C_1v60 | fall | 10 | far | 582.65 | 639.83 | +0.000 | +0.0000 | 582.65 | +0.000 | +0.0000 | +0.00 | 639.38 | 639.38 |
| ss_125C_1v60 | fall | 1500 | far | 994.33 | 642.16 | +0.000 | +0.0000 | 994.33 | +0.000 | +0.0000 | +0.00 | 641.70 | 641.70 |

### met3_long

3 drivers (ebufn_1) on 440 um of met3 0.3 um wide, enabled at d0 (0 um), held by d2, far driver d2 (440 um), settle 37.91 ns at tt_025C_1v80, 28.84 ns at ss_125C_1v60, from `tests/cases/bus/met3_long.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 650.7428 | near | 552.16 | 359.73 | +7.050 | -0.0090 | 550.02 | +0.000 | +0.0000 | +2.14 | 359.58 | 359.61 |
| tt_025C_1v80 | fall | 650.7428 | far | 553.83 | 359.58 | +7.050 | -0.0090 | 551.69 | +0.000 | +0.0000 | +2.14 | 359.58 | 359.61 |
| tt_025C_1v80 | rise | 650.7428 | near | 1000.58 | 1072.07 | -8.459 | +0.0220 | 994.31 | +0.000 | +0.0000 | +6.27 | 1072.33 | 1076.35 |
| tt_025C_1v80 | rise | 650.7428 | far | 1002.28 | 1072.33 | -8.459 | +0.0220 | 996.01 | +0.000 | +0.0000 | +6.27 | 1072.33 | 1076.35 |
| ss_125C_1v60 | fall | 650.7428 | near | 814.43 | 626.61 | +6.190 | -0.0180 | 810.79 | +0.000 | +0.0000 | +3.64 | 626.45 | 626.48 |
| ss_125C_1v60 | fall | 650.7428 | far | 816.46 | 626.45 | +6.190 | -0.0180 | 812.82 | +0.000 | +0.0000 | +3.64 | 626.45 | 626.48 |
| ss_125C_1v60 | rise | 650.7428 | near | 1288.19 | 1490.28 | -1.091 | +0.0387 | 1287.21 | +0.000 | +0.0002 | +0.98 | 1490.62 | 1497.09 |
| ss_125C_1v60 | rise | 650.7428 | far | 1290.21 | 1490.62 | -1.091 | +0.0387 | 1289.23 | +0.000 | +0.0002 | +0.98 | 1490.62 | 1497.09 |

### met3_wide

5 drivers (ebufn_1) on 250 um of met3 0.6 um wide, enabled at d4 (250 um), held by d0, far driver d0 (0 um), settle 37.91 ns at tt_025C_1v80, 28.84 ns at ss_125C_1v60, from `tests/cases/bus/met3_wide.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | near | 661.53 | 827.12 | -15.489 | +0.0009 | 651.12 | +0.000 | +0.0000 | +10.41 | 827.04 | 827.04 |
| tt_025C_1v80 | rise | 10 | far | 661.92 | 827.04 | -15.489 | +0.0009 | 651.51 | +0.000 | +0.0000 | +10.41 | 827.04 | 827.04 |
| tt_025C_1v80 | rise | 122.4745 | near | 710.42 | 827.12 | -15.489 | +0.0009 | 700.01 | +0.000 | +0.0000 | +10.42 | 827.05 | 827.03 |
| tt_025C_1v80 | rise | 122.4745 | far | 710.82 | 827.05 | -15.489 | +0.0009 | 700.40 | +0.000 | +0.0000 | +10.42 | 827.05 | 827.03 |
| ss_125C_1v60 | rise | 10 | near | 928.80 | 1151.23 | -13.191 | +0.0127 | 914.50 | +0.000 | +0.0002 | +14.30 | 1151.15 | 1151.13 |
| ss_125C_1v60 | rise | 10 | far | 929.26 | 1151.15 | -13.191 | +0.0127 | 914.96 | +0.000 | +0.0002 | +14.30 | 1151.15 | 1151.13 |
| ss_125C_1v60 | rise | 122.4745 | near | 980.60 | 1151.23 | -13.191 | +0.0127 | 966.29 | +0.000 | +0.0002 | +14.30 | 1151.15 | 1151.14 |
| ss_125C_1v60 | rise | 122.4745 | far | 981.05 | 1151.15 | -13.191 | +0.0127 | 966.75 | +0.000 | +0.0002 | +14.30 | 1151.15 | 1151.14 |

### one_driver

1 drivers (ebufn_1) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by an ideal source, far driver d0 (0 um), settle 37.91 ns at tt_025C_1v80, 28.84 ns at ss_125C_1v60, from `tests/cases/bus/one_driver.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 10 | middle | 221.57 | 212.38 | +0.000 | +0.0000 | 221.57 | +0.000 | +0.0000 | +0.00 | 212.09 | 212.09 |
| tt_025C_1v80 | fall | 10 | far | 222.58 | 212.51 | +0.000 | +0.0000 | 222.58 | +0.000 | +0.0000 | +0.00 | 212.09 | 212.09 |
| tt_025C_1v80 | fall | 650.7428 | middle | 429.88 | 214.44 | +0.000 | +0.0000 | 429.88 | +0.000 | +0.0000 | +0.00 | 214.14 | 214.14 |
| tt_025C_1v80 | fall | 650.7428 | far | 430.89 | 214.58 | +0.000 | +0.0000 | 430.89 | +0.000 | +0.0000 | +0.00 | 214.14 | 214.14 |
| tt_025C_1v80 | rise | 10 | middle | 465.22 | 625.77 | +0.000 | +0.0000 | 465.22 | +0.000 | +0.0000 | +0.00 | 625.79 | 625.79 |
| tt_025C_1v80 | rise | 10 | far | 466.33 | 625.76 | +0.000 | +0.0000 | 466.33 | +0.000 | +0.0000 | +0.00 | 625.79 | 625.79 |
| tt_025C_1v80 | rise | 650.7428 | middle | 717.67 | 633.00 | +0.000 | +0.0000 | 717.67 | +0.000 | +0.0000 | +0.00 | 633.02 | 633.02 |
| tt_025C_1v80 | rise | 650.7428 | far | 718.78 | 632.98 | +0.000 | +0.0000 | 718.78 | +0.000 | +0.0000 | +0.00 | 633.02 | 633.02 |
| ss_125C_1v60 | fall | 10 | middle | 364.96 | 366.41 | +0.000 | +0.0000 | 364.96 | +0.000 | +0.0000 | +0.00 | 366.05 | 366.05 |
| ss_125C_1v60 | fall | 10 | far | 366.13 | 366.58 | +0.000 | +0.0000 | 366.13 | +0.000 | +0.0000 | +0.00 | 366.05 | 366.05 |
| ss_125C_1v60 | fall | 650.7428 | middle | 599.87 | 367.82 | +0.000 | +0.0000 | 599.87 | +0.000 | +0.0000 | +0.00 | 367.45 | 367.45 |
| ss_125C_1v60 | fall | 650.7428 | far | 601.04 | 367.99 | +0.000 | +0.0000 | 601.04 | +0.000 | +0.0000 | +0.00 | 367.45 | 367.45 |
| ss_125C_1v60 | rise | 10 | middle | 643.51 | 860.87 | +0.000 | +0.0001 | 643.51 | +0.000 | +0.0001 | +0.00 | 860.88 | 860.88 |
| ss_125C_1v60 | rise | 10 | far | 644.74 | 860.85 | +0.000 | +0.0001 | 644.74 | +0.000 | +0.0001 | +0.00 | 860.88 | 860.88 |
| ss_125C_1v60 | rise | 650.7428 | middle | 897.87 | 861.72 | +0.000 | +0.0001 | 897.87 | +0.000 | +0.0001 | +0.00 | 861.72 | 861.72 |
| ss_125C_1v60 | rise | 650.7428 | far | 899.11 | 861.71 | +0.000 | +0.0001 | 899.11 | +0.000 | +0.0001 | +0.00 | 861.72 | 861.72 |

### six_drivers

6 drivers (ebufn_1) on 400 um of met2 0.14 um wide, enabled at d2 (160 um), held by d0, far driver d5 (400 um), settle 37.91 ns at tt_025C_1v80, from `tests/cases/bus/six_drivers.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | near | 814.32 | 1212.24 | -8.095 | +0.0217 | 808.24 | +0.000 | +0.0001 | +6.09 | 1213.30 | 1217.22 |
| tt_025C_1v80 | rise | 122.4745 | start | 815.84 | 1212.73 | -8.095 | +0.0217 | 809.76 | +0.000 | +0.0001 | +6.08 | 1213.30 | 1217.22 |
| tt_025C_1v80 | rise | 122.4745 | far | 817.68 | 1213.30 | -8.095 | +0.0217 | 811.60 | +0.000 | +0.0001 | +6.08 | 1213.30 | 1217.22 |
| tt_025C_1v80 | rise | 650.7428 | near | 1018.55 | 1212.26 | -8.095 | +0.0217 | 1012.41 | +0.000 | +0.0001 | +6.14 | 1213.32 | 1217.24 |
| tt_025C_1v80 | rise | 650.7428 | start | 1020.06 | 1212.74 | -8.095 | +0.0217 | 1013.93 | +0.000 | +0.0001 | +6.13 | 1213.32 | 1217.24 |
| tt_025C_1v80 | rise | 650.7428 | far | 1021.91 | 1213.32 | -8.095 | +0.0217 | 1015.77 | +0.000 | +0.0001 | +6.14 | 1213.32 | 1217.24 |
| tt_025C_1v80 | fall | 122.4745 | near | 432.67 | 391.09 | +5.930 | -0.0080 | 430.56 | +0.000 | +0.0000 | +2.11 | 390.43 | 390.44 |
| tt_025C_1v80 | fall | 122.4745 | start | 434.13 | 390.81 | +5.930 | -0.0080 | 432.01 | +0.000 | +0.0000 | +2.11 | 390.43 | 390.44 |
| tt_025C_1v80 | fall | 122.4745 | far | 435.98 | 390.43 | +5.930 | -0.0080 | 433.86 | +0.000 | +0.0000 | +2.11 | 390.43 | 390.44 |
| tt_025C_1v80 | fall | 650.7428 | near | 591.70 | 391.80 | +5.930 | -0.0080 | 589.57 | +0.000 | +0.0000 | +2.12 | 391.15 | 391.17 |
| tt_025C_1v80 | fall | 650.7428 | start | 593.15 | 391.53 | +5.930 | -0.0080 | 591.03 | +0.000 | +0.0000 | +2.12 | 391.15 | 391.17 |
| tt_025C_1v80 | fall | 650.7428 | far | 595.00 | 391.15 | +5.930 | -0.0080 | 592.88 | +0.000 | +0.0000 | +2.12 | 391.15 | 391.17 |

## Cases held back

A case whose net holds a pin model that the model file leaves out, because its fit missed, has no settle time and is not run. Each stands in `signoff/pending` by the row of that pin model.

| case | reason |
|---|---|
| einvp_ss | einvp_ss/ss_125C_1v60/near: the models of ss_125C_1v60 leave einvp_2 pin A out, because its fit missed: hd/einvp_2/ss_125C_1v60/A/TE=1/rise: fit residual +0.2563 fF at 0.03 ns, past the limit of 0.2 fF on 3.456 fF (Ca 3.682 fF, Cb 1.935 fF, tau 0.4655 ns) |
| mixed_cells | mixed_cells/ss_125C_1v60/far: the models of ss_125C_1v60 leave einvp_2 pin A out, because its fit missed: hd/einvp_2/ss_125C_1v60/A/TE=1/rise: fit residual +0.2563 fF at 0.03 ns, past the limit of 0.2 fF on 3.456 fF (Ca 3.682 fF, Cb 1.935 fF, tau 0.4655 ns) |

## Runs

A job that the cache holds counts no ngspice core-s in this run, and a job repeated within a case (the two runs of an ideal-source holder) runs once.

| case | jobs | from the cache | ngspice core-s in this run |
|---|---|---|---|
| default | 28 | 26 | 5.6 |
| einvp_ss_buffers | 14 | 14 | 0.0 |
| met1_short | 6 | 6 | 0.0 |
| met2_long | 16 | 16 | 0.0 |
| met3_long | 12 | 12 | 0.0 |
| met3_wide | 10 | 10 | 0.0 |
| one_driver | 16 | 16 | 0.0 |
| six_drivers | 10 | 10 | 0.0 |
| time steps | 10 | 10 | 0.0 |
