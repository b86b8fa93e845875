# Full-bus reference of hd

Written by `make bus-page` at commit cc27ba744576f9cad012f58d4c61da3b0d60b7a2, from the project's own ngspice runs of every committed case under `tests/cases/bus/`. Each case runs at every corner, edge and enable slew that it names, twice: once with the case's holder and once with the bus held at its starting rail by an ideal switch until just before the enable ramp, every disabled driver at its case A throughout (the switch run). The delay runs from the enable input's 50% crossing to the receiver pin's 50% crossing, and each transition is taken from 20% to 80%. The start is the bus voltage at the start of the enable ramp less the starting rail, and the drift is its change over the last 1 ns before it. The release shift is the holder run's delay less the switch run's. The far driver is the one farthest along the wire from the enabling driver, and its transition is that of its own Z. A case with an ideal-source holder runs one deck for both, so its release shift is zero.

The holder's sequence and the edge run with breakpoints every 4 ps, and the settle between them at a largest step of 50 ps.

## Summary

| case | corners | runs | worst drift (mV) | worst switch-run drift (mV) | worst release shift (ps) | worst release shift (%) | failed runs |
|---|---|---|---|---|---|---|---|
| default | tt_025C_1v80, ss_125C_1v60 | 24 | +15.0780 | +0.0003 | +14.81 | +1.36 | 0 |
| einvp_ss | ss_125C_1v60 | 12 | +28.5548 | +0.0003 | +7.12 | +1.28 | 0 |
| met1_short | tt_025C_1v80 | 4 | +40.6890 | +0.0001 | +9.93 | +3.65 | 0 |
| met2_long | tt_025C_1v80, ss_125C_1v60 | 16 | +0.0002 | +0.0002 | +0.00 | +0.00 | 0 |
| met3_long | tt_025C_1v80, ss_125C_1v60 | 8 | +24.0368 | +0.0002 | +8.60 | +0.86 | 0 |
| met3_wide | tt_025C_1v80, ss_125C_1v60 | 8 | +0.0242 | +0.0002 | +14.80 | +1.62 | 0 |
| mixed_cells | ss_125C_1v60 | 4 | -20.8540 | +0.0002 | +19.01 | +3.40 | 0 |
| one_driver | tt_025C_1v80, ss_125C_1v60 | 16 | +0.0001 | +0.0001 | +0.00 | +0.00 | 0 |
| six_drivers | tt_025C_1v80 | 8 | +23.9546 | +0.0001 | +8.71 | +1.08 | 0 |

The largest drift of a holder run is +40.6890 mV (met1_short, tt_025C_1v80, Z fall, 122.4745 ps, middle), and the largest release shift +19.01 ps, +3.40% of the switch run's delay (mixed_cells, ss_125C_1v60, Z fall, 122.4745 ps, near).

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
| default | tt_025C_1v80 | rise | d3 (ebufn_1) | 0 to 0 | 1 | -0.6608 | 1 | 1 | -0.6562 |
| default | tt_025C_1v80 | fall | d3 (ebufn_1) | 1 to 0 | 1 | +1.2916 | 1 | not within the run | +1.1656 |
| default | ss_125C_1v60 | rise | d3 (ebufn_1) | 0 to 0 | 1 | -0.5888 | 1 | not within the run | -0.5391 |
| default | ss_125C_1v60 | fall | d3 (ebufn_1) | 1 to 0 | 1 | +1.1019 | 1 | not within the run | +0.9393 |
| einvp_ss | ss_125C_1v60 | rise | d2 (einvp_2) | 1 to 0 | 1 | -0.2319 | 1 | not within the run | +0.4781 |
| einvp_ss | ss_125C_1v60 | fall | d2 (einvp_2) | 0 to 0 | 1 | +1.2827 | 1 | not within the run | +1.2368 |
| met1_short | tt_025C_1v80 | rise | d1 (ebufn_1) | 0 to 0 | 1 | -0.6608 | 1 | 1 | -0.6562 |
| met1_short | tt_025C_1v80 | fall | d1 (ebufn_1) | 1 to 0 | 1 | +1.2916 | 1 | not within the run | +1.1656 |
| met3_long | tt_025C_1v80 | fall | d2 (ebufn_1) | 1 to 1 | 1 | +0.4083 | 1 | not within the run | +0.3368 |
| met3_long | tt_025C_1v80 | rise | d2 (ebufn_1) | 0 to 1 | 1 | -0.6508 | 1 | not within the run | -0.3601 |
| met3_long | ss_125C_1v60 | fall | d2 (ebufn_1) | 1 to 1 | 1 | +0.3883 | 1 | not within the run | +0.2789 |
| met3_long | ss_125C_1v60 | rise | d2 (ebufn_1) | 0 to 1 | 1 | -0.3325 | 1 | not within the run | +0.0218 |
| met3_wide | tt_025C_1v80 | rise | d0 (ebufn_1) | 0 to 0 | 1 | -0.6608 | 1 | 1 | -0.6562 |
| met3_wide | ss_125C_1v60 | rise | d0 (ebufn_1) | 0 to 0 | 1 | -0.5888 | 1 | not within the run | -0.5391 |
| mixed_cells | ss_125C_1v60 | fall | hold (einvp_2) | 0 to 1 | 1 | +1.9901 | 1 | not within the run | +1.5015 |
| mixed_cells | ss_125C_1v60 | rise | hold (einvp_2) | 1 to 1 | 1 | -0.6516 | 1 | not within the run | -0.5226 |
| six_drivers | tt_025C_1v80 | rise | d0 (ebufn_1) | 0 to 1 | 1 | -0.6508 | 1 | not within the run | -0.3601 |
| six_drivers | tt_025C_1v80 | fall | d0 (ebufn_1) | 1 to 1 | 1 | +0.4083 | 1 | not within the run | +0.3368 |

Held by an ideal source, so without a release run: met2_long, one_driver.

## Cases

### default

4 drivers (ebufn_1) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by d3, far driver d3 (300 um), settle 1 ns, from `tests/cases/bus/default.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | near | 603.29 | 815.37 | -17.078 | +0.0010 | 592.96 | +0.000 | +0.0000 | +10.33 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 10 | far | 608.29 | 815.35 | -17.078 | +0.0010 | 597.96 | +0.000 | +0.0000 | +10.33 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 122.4745 | near | 652.18 | 815.37 | -17.078 | +0.0010 | 641.84 | +0.000 | +0.0000 | +10.34 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 122.4745 | far | 657.18 | 815.35 | -17.078 | +0.0010 | 646.84 | +0.000 | +0.0000 | +10.34 | 815.35 | 815.33 |
| tt_025C_1v80 | rise | 650.7428 | near | 856.21 | 816.61 | -17.078 | +0.0010 | 845.74 | +0.000 | +0.0000 | +10.47 | 816.60 | 817.19 |
| tt_025C_1v80 | rise | 650.7428 | far | 861.21 | 816.60 | -17.078 | +0.0010 | 850.74 | +0.000 | +0.0000 | +10.47 | 816.60 | 817.19 |
| tt_025C_1v80 | fall | 10 | near | 268.61 | 276.82 | +33.120 | +13.4390 | 261.63 | +0.000 | +0.0000 | +6.98 | 277.31 | 278.52 |
| tt_025C_1v80 | fall | 10 | far | 273.35 | 277.31 | +33.120 | +13.4390 | 266.42 | +0.000 | +0.0000 | +6.93 | 277.31 | 278.52 |
| tt_025C_1v80 | fall | 122.4745 | near | 318.51 | 276.85 | +33.120 | +13.4390 | 311.55 | +0.000 | +0.0000 | +6.97 | 277.33 | 278.52 |
| tt_025C_1v80 | fall | 122.4745 | far | 323.25 | 277.33 | +33.120 | +13.4390 | 316.34 | +0.000 | +0.0000 | +6.91 | 277.33 | 278.52 |
| tt_025C_1v80 | fall | 650.7428 | near | 477.15 | 278.21 | +33.120 | +13.4390 | 470.17 | +0.000 | +0.0000 | +6.98 | 278.71 | 280.00 |
| tt_025C_1v80 | fall | 650.7428 | far | 481.89 | 278.71 | +33.120 | +13.4390 | 474.96 | +0.000 | +0.0000 | +6.93 | 278.71 | 280.00 |
| ss_125C_1v60 | rise | 10 | near | 846.03 | 1137.26 | -15.179 | +0.0270 | 831.30 | +0.000 | +0.0003 | +14.73 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 10 | far | 851.77 | 1137.28 | -15.179 | +0.0270 | 837.04 | +0.000 | +0.0003 | +14.73 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 122.4745 | near | 897.82 | 1137.26 | -15.179 | +0.0270 | 883.09 | +0.000 | +0.0003 | +14.73 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 122.4745 | far | 903.56 | 1137.28 | -15.179 | +0.0270 | 888.83 | +0.000 | +0.0003 | +14.73 | 1137.28 | 1137.26 |
| ss_125C_1v60 | rise | 650.7428 | near | 1100.67 | 1137.25 | -15.179 | +0.0270 | 1085.86 | +0.000 | +0.0003 | +14.81 | 1137.27 | 1137.25 |
| ss_125C_1v60 | rise | 650.7428 | far | 1106.41 | 1137.27 | -15.179 | +0.0270 | 1091.60 | +0.000 | +0.0003 | +14.81 | 1137.27 | 1137.25 |
| ss_125C_1v60 | fall | 10 | near | 451.37 | 485.14 | +27.600 | +15.0780 | 440.05 | +0.000 | +0.0000 | +11.32 | 485.75 | 488.61 |
| ss_125C_1v60 | fall | 10 | far | 456.87 | 485.75 | +27.600 | +15.0780 | 445.59 | +0.000 | +0.0000 | +11.28 | 485.75 | 488.61 |
| ss_125C_1v60 | fall | 122.4745 | near | 501.13 | 485.20 | +27.600 | +15.0780 | 489.85 | +0.000 | +0.0000 | +11.28 | 485.82 | 488.61 |
| ss_125C_1v60 | fall | 122.4745 | far | 506.64 | 485.82 | +27.600 | +15.0780 | 495.40 | +0.000 | +0.0000 | +11.24 | 485.82 | 488.61 |
| ss_125C_1v60 | fall | 650.7428 | near | 686.17 | 486.13 | +27.600 | +15.0780 | 675.01 | +0.000 | +0.0000 | +11.16 | 486.74 | 489.47 |
| ss_125C_1v60 | fall | 650.7428 | far | 691.68 | 486.74 | +27.600 | +15.0780 | 680.55 | +0.000 | +0.0000 | +11.13 | 486.74 | 489.47 |

### einvp_ss

3 drivers (einvp_2) on 600 um of met2 0.14 um wide, enabled at d0 (0 um), held by d2, far driver d2 (600 um), settle 1 ns, from `tests/cases/bus/einvp_ss.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | rise | 10 | near | 763.58 | 1042.18 | -1.429 | +28.5548 | 764.43 | +0.000 | +0.0003 | -0.85 | 1047.27 | 1061.28 |
| ss_125C_1v60 | rise | 10 | far | 783.58 | 1047.27 | -1.429 | +28.5548 | 784.56 | +0.000 | +0.0003 | -0.99 | 1047.27 | 1061.28 |
| ss_125C_1v60 | rise | 122.4745 | near | 810.06 | 1042.48 | -1.429 | +28.5548 | 811.08 | +0.000 | +0.0003 | -1.02 | 1047.56 | 1061.28 |
| ss_125C_1v60 | rise | 122.4745 | far | 830.07 | 1047.56 | -1.429 | +28.5548 | 831.22 | +0.000 | +0.0003 | -1.15 | 1047.56 | 1061.28 |
| ss_125C_1v60 | rise | 650.7428 | near | 954.18 | 1043.51 | -1.429 | +28.5548 | 955.78 | +0.000 | +0.0003 | -1.61 | 1048.57 | 1061.35 |
| ss_125C_1v60 | rise | 650.7428 | far | 974.21 | 1048.57 | -1.429 | +28.5548 | 975.92 | +0.000 | +0.0003 | -1.71 | 1048.57 | 1061.35 |
| ss_125C_1v60 | fall | 10 | near | 327.98 | 416.42 | +17.550 | +0.0010 | 321.02 | +0.000 | +0.0000 | +6.96 | 413.77 | 413.77 |
| ss_125C_1v60 | fall | 10 | far | 348.38 | 413.77 | +17.550 | +0.0010 | 341.42 | +0.000 | +0.0000 | +6.96 | 413.77 | 413.77 |
| ss_125C_1v60 | fall | 122.4745 | near | 369.07 | 416.42 | +17.550 | +0.0010 | 362.10 | +0.000 | +0.0000 | +6.97 | 413.77 | 413.77 |
| ss_125C_1v60 | fall | 122.4745 | far | 389.47 | 413.77 | +17.550 | +0.0010 | 382.50 | +0.000 | +0.0000 | +6.97 | 413.77 | 413.77 |
| ss_125C_1v60 | fall | 650.7428 | near | 542.67 | 434.77 | +17.550 | +0.0010 | 535.57 | +0.000 | +0.0000 | +7.11 | 432.65 | 434.66 |
| ss_125C_1v60 | fall | 650.7428 | far | 562.92 | 432.65 | +17.550 | +0.0010 | 555.81 | +0.000 | +0.0000 | +7.12 | 432.65 | 434.66 |

### met1_short

2 drivers (ebufn_1) on 50 um of met1 0.14 um wide, enabled at d0 (0 um), held by d1, far driver d1 (50 um), settle 1 ns, from `tests/cases/bus/met1_short.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | middle | 281.89 | 285.40 | -46.844 | +0.0022 | 271.96 | +0.000 | +0.0001 | +9.93 | 285.37 | 285.31 |
| tt_025C_1v80 | rise | 122.4745 | far | 282.03 | 285.37 | -46.844 | +0.0022 | 272.10 | +0.000 | +0.0001 | +9.93 | 285.37 | 285.31 |
| tt_025C_1v80 | fall | 122.4745 | middle | 184.54 | 93.70 | +100.120 | +40.6890 | 177.94 | +0.000 | +0.0000 | +6.61 | 93.74 | 95.42 |
| tt_025C_1v80 | fall | 122.4745 | far | 184.65 | 93.74 | +100.120 | +40.6890 | 178.05 | +0.000 | +0.0000 | +6.61 | 93.74 | 95.42 |

### met2_long

2 drivers (ebufn_1) on 560 um of met2 0.14 um wide, enabled at d0 (0 um), held by an ideal source, far driver d1 (280 um), settle 1 ns, from `tests/cases/bus/met2_long.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | far | 779.44 | 1080.96 | +0.000 | +0.0000 | 779.44 | +0.000 | +0.0000 | +0.00 | 1081.01 | 1081.01 |
| tt_025C_1v80 | rise | 1500 | far | 1356.48 | 1121.34 | +0.000 | +0.0000 | 1356.48 | +0.000 | +0.0000 | +0.00 | 1121.38 | 1121.38 |
| tt_025C_1v80 | fall | 10 | far | 348.58 | 369.79 | +0.000 | +0.0000 | 348.58 | +0.000 | +0.0000 | +0.00 | 369.43 | 369.43 |
| tt_025C_1v80 | fall | 1500 | far | 720.70 | 371.92 | +0.000 | +0.0000 | 720.70 | +0.000 | +0.0000 | +0.00 | 371.56 | 371.56 |
| ss_125C_1v60 | rise | 10 | far | 1082.41 | 1493.67 | +0.000 | +0.0002 | 1082.41 | +0.000 | +0.0002 | +0.00 | 1493.71 | 1493.71 |
| ss_125C_1v60 | rise | 1500 | far | 1656.97 | 1511.67 | +0.000 | +0.0002 | 1656.97 | +0.000 | +0.0002 | +0.00 | 1511.71 | 1511.71 |
| ss_125C_1v60 | fall | 10 | far | 582.65 | 639.83 | +0.000 | +0.0000 | 582.65 | +0.000 | +0.0000 | +0.00 | 639.38 | 639.38 |
| ss_125C_1v60 | fall | 1500 | far | 994.33 | 642.16 | +0.000 | +0.0000 | 994.33 | +0.000 | +0.0000 | +0.00 | 641.71 | 641.71 |

### met3_long

3 drivers (ebufn_1) on 440 um of met3 0.3 um wide, enabled at d0 (0 um), held by d2, far driver d2 (440 um), settle 1 ns, from `tests/cases/bus/met3_long.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 650.7428 | near | 552.33 | 359.73 | +7.630 | -0.0310 | 550.02 | +0.000 | +0.0000 | +2.31 | 359.58 | 359.61 |
| tt_025C_1v80 | fall | 650.7428 | far | 554.00 | 359.58 | +7.630 | -0.0310 | 551.69 | +0.000 | +0.0000 | +2.31 | 359.58 | 359.61 |
| tt_025C_1v80 | rise | 650.7428 | near | 1002.91 | 1068.60 | -13.205 | +24.0368 | 994.31 | +0.000 | +0.0000 | +8.60 | 1068.87 | 1076.34 |
| tt_025C_1v80 | rise | 650.7428 | far | 1004.60 | 1068.87 | -13.205 | +24.0368 | 996.01 | +0.000 | +0.0000 | +8.59 | 1068.87 | 1076.34 |
| ss_125C_1v60 | fall | 650.7428 | near | 814.98 | 626.60 | +7.210 | -0.1010 | 810.79 | +0.000 | +0.0000 | +4.20 | 626.43 | 626.48 |
| ss_125C_1v60 | fall | 650.7428 | far | 817.02 | 626.43 | +7.210 | -0.1010 | 812.82 | +0.000 | +0.0000 | +4.20 | 626.43 | 626.48 |
| ss_125C_1v60 | rise | 650.7428 | near | 1291.97 | 1484.52 | -6.572 | +14.5000 | 1287.21 | +0.000 | +0.0002 | +4.76 | 1484.86 | 1497.09 |
| ss_125C_1v60 | rise | 650.7428 | far | 1293.98 | 1484.86 | -6.572 | +14.5000 | 1289.23 | +0.000 | +0.0002 | +4.75 | 1484.86 | 1497.09 |

### met3_wide

5 drivers (ebufn_1) on 250 um of met3 0.6 um wide, enabled at d4 (250 um), held by d0, far driver d0 (0 um), settle 1 ns, from `tests/cases/bus/met3_wide.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 10 | near | 661.55 | 827.12 | -15.522 | +0.0009 | 651.12 | +0.000 | +0.0000 | +10.43 | 827.05 | 827.04 |
| tt_025C_1v80 | rise | 10 | far | 661.95 | 827.05 | -15.522 | +0.0009 | 651.51 | +0.000 | +0.0000 | +10.43 | 827.05 | 827.04 |
| tt_025C_1v80 | rise | 122.4745 | near | 710.45 | 827.12 | -15.522 | +0.0009 | 700.01 | +0.000 | +0.0000 | +10.44 | 827.05 | 827.04 |
| tt_025C_1v80 | rise | 122.4745 | far | 710.84 | 827.05 | -15.522 | +0.0009 | 700.40 | +0.000 | +0.0000 | +10.44 | 827.05 | 827.04 |
| ss_125C_1v60 | rise | 10 | near | 929.29 | 1151.22 | -13.651 | +0.0242 | 914.50 | +0.000 | +0.0002 | +14.80 | 1151.14 | 1151.13 |
| ss_125C_1v60 | rise | 10 | far | 929.75 | 1151.14 | -13.651 | +0.0242 | 914.96 | +0.000 | +0.0002 | +14.80 | 1151.14 | 1151.13 |
| ss_125C_1v60 | rise | 122.4745 | near | 981.09 | 1151.22 | -13.651 | +0.0242 | 966.29 | +0.000 | +0.0002 | +14.80 | 1151.14 | 1151.13 |
| ss_125C_1v60 | rise | 122.4745 | far | 981.55 | 1151.14 | -13.651 | +0.0242 | 966.75 | +0.000 | +0.0002 | +14.80 | 1151.14 | 1151.13 |

### mixed_cells

4 drivers (ebufn_1, einvp_2) on 340 um of met1 0.14 um wide, enabled at d0 (0 um), held by hold, far driver hold (340 um), settle 1 ns, from `tests/cases/bus/mixed_cells.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | fall | 122.4745 | near | 578.08 | 611.25 | +39.520 | -20.8540 | 559.06 | +0.000 | +0.0000 | +19.01 | 614.69 | 623.36 |
| ss_125C_1v60 | fall | 122.4745 | far | 586.74 | 614.69 | +39.520 | -20.8540 | 567.85 | +0.000 | +0.0000 | +18.89 | 614.69 | 623.36 |
| ss_125C_1v60 | rise | 122.4745 | near | 1114.31 | 1411.60 | -12.044 | +0.0912 | 1099.49 | +0.000 | +0.0002 | +14.82 | 1410.33 | 1410.42 |
| ss_125C_1v60 | rise | 122.4745 | far | 1124.14 | 1410.33 | -12.044 | +0.0912 | 1109.33 | +0.000 | +0.0002 | +14.81 | 1410.33 | 1410.42 |

### one_driver

1 drivers (ebufn_1) on 300 um of met2 0.14 um wide, enabled at d0 (0 um), held by an ideal source, far driver d0 (0 um), settle 1 ns, from `tests/cases/bus/one_driver.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | fall | 10 | middle | 221.57 | 212.38 | +0.000 | +0.0000 | 221.57 | +0.000 | +0.0000 | +0.00 | 212.09 | 212.09 |
| tt_025C_1v80 | fall | 10 | far | 222.58 | 212.51 | +0.000 | +0.0000 | 222.58 | +0.000 | +0.0000 | +0.00 | 212.09 | 212.09 |
| tt_025C_1v80 | fall | 650.7428 | middle | 429.88 | 214.44 | +0.000 | +0.0000 | 429.88 | +0.000 | +0.0000 | +0.00 | 214.14 | 214.14 |
| tt_025C_1v80 | fall | 650.7428 | far | 430.89 | 214.58 | +0.000 | +0.0000 | 430.89 | +0.000 | +0.0000 | +0.00 | 214.14 | 214.14 |
| tt_025C_1v80 | rise | 10 | middle | 465.22 | 625.77 | +0.000 | +0.0000 | 465.22 | +0.000 | +0.0000 | +0.00 | 625.80 | 625.80 |
| tt_025C_1v80 | rise | 10 | far | 466.33 | 625.75 | +0.000 | +0.0000 | 466.33 | +0.000 | +0.0000 | +0.00 | 625.80 | 625.80 |
| tt_025C_1v80 | rise | 650.7428 | middle | 717.67 | 633.00 | +0.000 | +0.0000 | 717.67 | +0.000 | +0.0000 | +0.00 | 633.02 | 633.02 |
| tt_025C_1v80 | rise | 650.7428 | far | 718.78 | 632.99 | +0.000 | +0.0000 | 718.78 | +0.000 | +0.0000 | +0.00 | 633.02 | 633.02 |
| ss_125C_1v60 | fall | 10 | middle | 364.96 | 366.41 | +0.000 | +0.0000 | 364.96 | +0.000 | +0.0000 | +0.00 | 366.04 | 366.04 |
| ss_125C_1v60 | fall | 10 | far | 366.13 | 366.58 | +0.000 | +0.0000 | 366.13 | +0.000 | +0.0000 | +0.00 | 366.04 | 366.04 |
| ss_125C_1v60 | fall | 650.7428 | middle | 599.87 | 367.82 | +0.000 | +0.0000 | 599.87 | +0.000 | +0.0000 | +0.00 | 367.45 | 367.45 |
| ss_125C_1v60 | fall | 650.7428 | far | 601.04 | 367.99 | +0.000 | +0.0000 | 601.04 | +0.000 | +0.0000 | +0.00 | 367.45 | 367.45 |
| ss_125C_1v60 | rise | 10 | middle | 643.51 | 860.86 | +0.000 | +0.0001 | 643.51 | +0.000 | +0.0001 | +0.00 | 860.88 | 860.88 |
| ss_125C_1v60 | rise | 10 | far | 644.74 | 860.85 | +0.000 | +0.0001 | 644.74 | +0.000 | +0.0001 | +0.00 | 860.88 | 860.88 |
| ss_125C_1v60 | rise | 650.7428 | middle | 897.87 | 861.72 | +0.000 | +0.0001 | 897.87 | +0.000 | +0.0001 | +0.00 | 861.73 | 861.73 |
| ss_125C_1v60 | rise | 650.7428 | far | 899.11 | 861.71 | +0.000 | +0.0001 | 899.11 | +0.000 | +0.0001 | +0.00 | 861.73 | 861.73 |

### six_drivers

6 drivers (ebufn_1) on 400 um of met2 0.14 um wide, enabled at d2 (160 um), held by d0, far driver d5 (400 um), settle 1 ns, from `tests/cases/bus/six_drivers.toml`.

| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) | switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) | far driver transition (ps) | same, switch run (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 122.4745 | near | 816.95 | 1208.32 | -12.731 | +23.9546 | 808.24 | +0.000 | +0.0001 | +8.71 | 1209.38 | 1217.22 |
| tt_025C_1v80 | rise | 122.4745 | start | 818.45 | 1208.81 | -12.731 | +23.9546 | 809.76 | +0.000 | +0.0001 | +8.70 | 1209.38 | 1217.22 |
| tt_025C_1v80 | rise | 122.4745 | far | 820.31 | 1209.38 | -12.731 | +23.9546 | 811.60 | +0.000 | +0.0001 | +8.71 | 1209.38 | 1217.22 |
| tt_025C_1v80 | rise | 650.7428 | near | 1020.87 | 1208.86 | -12.731 | +23.9546 | 1012.41 | +0.000 | +0.0001 | +8.46 | 1209.93 | 1217.23 |
| tt_025C_1v80 | rise | 650.7428 | start | 1022.38 | 1209.35 | -12.731 | +23.9546 | 1013.93 | +0.000 | +0.0001 | +8.45 | 1209.93 | 1217.23 |
| tt_025C_1v80 | rise | 650.7428 | far | 1024.23 | 1209.93 | -12.731 | +23.9546 | 1015.77 | +0.000 | +0.0001 | +8.46 | 1209.93 | 1217.23 |
| tt_025C_1v80 | fall | 122.4745 | near | 432.84 | 391.09 | +6.430 | -0.0260 | 430.56 | +0.000 | +0.0000 | +2.29 | 390.43 | 390.44 |
| tt_025C_1v80 | fall | 122.4745 | start | 434.30 | 390.81 | +6.430 | -0.0260 | 432.01 | +0.000 | +0.0000 | +2.29 | 390.43 | 390.44 |
| tt_025C_1v80 | fall | 122.4745 | far | 436.15 | 390.43 | +6.430 | -0.0260 | 433.86 | +0.000 | +0.0000 | +2.29 | 390.43 | 390.44 |
| tt_025C_1v80 | fall | 650.7428 | near | 591.86 | 391.80 | +6.430 | -0.0260 | 589.57 | +0.000 | +0.0000 | +2.29 | 391.15 | 391.17 |
| tt_025C_1v80 | fall | 650.7428 | start | 593.32 | 391.53 | +6.430 | -0.0260 | 591.03 | +0.000 | +0.0000 | +2.29 | 391.15 | 391.17 |
| tt_025C_1v80 | fall | 650.7428 | far | 595.17 | 391.15 | +6.430 | -0.0260 | 592.88 | +0.000 | +0.0000 | +2.29 | 391.15 | 391.17 |

## Runs

A job that the cache holds counts no ngspice core-s in this run, and a job repeated within a case (the two runs of an ideal-source holder) runs once.

| case | jobs | from the cache | ngspice core-s in this run |
|---|---|---|---|
| default | 28 | 28 | 0.0 |
| einvp_ss | 14 | 14 | 0.0 |
| met1_short | 6 | 6 | 0.0 |
| met2_long | 16 | 16 | 0.0 |
| met3_long | 12 | 12 | 0.0 |
| met3_wide | 10 | 10 | 0.0 |
| mixed_cells | 6 | 6 | 0.0 |
| one_driver | 16 | 16 | 0.0 |
| six_drivers | 10 | 10 | 0.0 |
| time steps | 10 | 10 | 0.0 |
