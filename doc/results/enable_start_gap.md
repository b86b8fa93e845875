# Enable-start gap at ss_125C_1v60

An enable arc of the written libraries starts from the steady state of an idle bus. The driver is disabled, and Z is held at the rail opposite to the one it will reach through a 1 Ω switch that is closed from the operating point and opens 100 ps before the enable input moves (the enable deck with its hold start). signoff starts its own enable runs from a short pull instead. The short-pull start of the same deck leaves the same switch open at the operating point, so Z and the stack nodes start where the leakage of the disabled cell puts them. The switch then closes at 1 ps and opens at the same instant as in the steady-state deck.

The gap is the steady-state delay minus the short-pull delay. A positive gap means that the written table is slower than a run that starts from a short pull.

## Method

Both decks run the enable arc (`three_state_enable`) at ss_125C_1v60 with an index slew of 10 ps on the enable pin. The loads are the first two external loads of each cell's enable grid, read from `build/char/hd/ss_125C_1v60/CELL.json`. A is set so that Z reaches the stated edge (A high for a rising Z on ebufn_1, A low on einvp_2). The steady-state deck is the one that fills the library's tables, so its delays equal the written entries at these points. The short-pull run fails if Z is more than 1% of the supply away from its starting rail when the switch opens.

With the switch open at the operating point, Z floats at 1.56 V (ebufn_1) and 1.57 V (einvp_2) before a rising edge and at 0.09 V and 0.02 V before a falling one, so the pull moves Z across almost the whole swing.

## Extracted netlist

These figures come from the extracted netlists (`build/extracted/CELL.spice`) that the libraries are characterised from:

```
python -m hover_bus.checks.enable_start --kit hd --corner ss_125C_1v60 --cells ebufn_1,einvp_2 -j 2
```

| cell | Z edge | external load (fF) | steady-state delay (ps) | short-pull delay (ps) | gap (ps) | transition gap (ps) |
|---|---|---|---|---|---|---|
| ebufn_1 | rise | 0.500 | 92.21 | 80.47 | +11.74 | +0.06 |
| ebufn_1 | rise | 1.078 | 104.39 | 92.72 | +11.68 | +0.13 |
| ebufn_1 | fall | 0.500 | 120.26 | 116.11 | +4.15 | -0.39 |
| ebufn_1 | fall | 1.078 | 126.51 | 122.45 | +4.06 | -0.27 |
| einvp_2 | rise | 0.500 | 131.05 | 115.80 | +15.25 | -2.58 |
| einvp_2 | rise | 1.208 | 139.21 | 124.26 | +14.95 | -1.99 |
| einvp_2 | fall | 0.500 | 27.69 | 24.11 | +3.58 | -0.18 |
| einvp_2 | fall | 1.208 | 30.81 | 27.37 | +3.45 | -0.08 |

The largest gap is +11.74 ps on ebufn_1 and +15.25 ps on einvp_2, both on the rising edge at 0.5 fF. The gap hardly changes between the two loads.

## Plain netlist

Design review finding R6 quotes a gap measured on the kit's plain netlist. For hd ebufn_1 at ss_125C_1v60 with 0.5 fF, TE_B falling in 10 ps and A high, it gives 52.8 ps from the held start and 49.5 to 50.6 ps from a short pull, a gap of 2.2 to 3.3 ps. The same decks were run on the plain netlist for comparison:

```
python -m hover_bus.checks.enable_start --kit hd --corner ss_125C_1v60 --cells ebufn_1,einvp_2 -j 2 --netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
```

| cell | Z edge | external load (fF) | steady-state delay (ps) | short-pull delay (ps) | gap (ps) | transition gap (ps) |
|---|---|---|---|---|---|---|
| ebufn_1 | rise | 0.500 | 52.53 | 47.00 | +5.53 | -0.30 |
| ebufn_1 | rise | 1.078 | 64.88 | 59.35 | +5.53 | -0.05 |
| ebufn_1 | fall | 0.500 | 63.34 | 59.97 | +3.37 | +0.21 |
| ebufn_1 | fall | 1.078 | 70.15 | 66.84 | +3.31 | -0.09 |
| einvp_2 | rise | 0.500 | 84.04 | 77.04 | +7.00 | -1.20 |
| einvp_2 | rise | 1.208 | 92.17 | 85.30 | +6.87 | -0.79 |
| einvp_2 | fall | 0.500 | 20.43 | 18.80 | +1.63 | +0.12 |
| einvp_2 | fall | 1.208 | 23.77 | 22.03 | +1.74 | +0.02 |

The held start agrees with the quoted 52.8 ps within 0.3 ps. The short pull of this deck gives 47.0 ps, faster than the quoted 49.5 to 50.6 ps, so its gap of 5.5 ps is larger than the quoted one. On the extracted netlist the gaps are about twice those on the plain netlist for the rising edge.

## Relation to signoff's runs

The short pull here is a stand-in. The enable decks that signoff's arcs check writes at this corner (`build/signoff/ci_hd-raw/models/sky130_fd_sc_hd__ebufn_1/ss_125C_1v60/arcs1-0.sp`) pull Z through a conductance of 0.095 to 0.19 mS for 1.5 to 7 ns, ramped on and off, and the pull ends 50 to 570 ps before the enable input moves. The 1 Ω pull of 99 ps used here is far stiffer and shorter. On the plain netlist it gives a larger gap than the quoted one, so the figures above are likely to overstate the difference that signoff's own enable runs show.

## signoff's own start at the raw item it misses

The raw-library run of `signoff run signoff/ci_hd.toml -D variant=raw --only logic,liberty,arcs` misses one enable item, sky130_fd_sc_hd__einvp_2 at ss_125C_1v60 with TE rising and Z falling, at a slew of 466.5 ps and 2.919 fF. signoff's logged deck for that item (`build/signoff/ci_hd-raw/models/sky130_fd_sc_hd__einvp_2/ss_125C_1v60/arcs3-0.sp`) starts with the cell enabled and Z driven to 0. TE then falls at 1.96 ns, a conductance of 0.176 mS pulls Z to 1.6 V from 2.43 ns to 3.96 ns, and TE rises from 4.39 ns. The enable deck with signoff's sequence as its start repeats that sequence with the project's own measurement (`measure.enable_job` with `enable_start.EINVP_2_SS_FALL`, run by `tests/test_enable_start.py::test_signoff_start_reproduces_its_raw_item`).

| start | delay (ps) | transition (ps) |
|---|---|---|
| idle-bus steady state (the written entry) | 132.4 | 78.3 |
| signoff's sequence in the project's deck | 125.5 | 83.9 |
| signoff's own run | 125.9 | 83.7 |

The start accounts for the whole miss. The gap of 6.9 ps lies beyond the 6.29 ps that the item allows, so the item stands in `signoff/pending` as a `tool:` row with this measurement.
