# Kit median at equal index and at equal external load

The kit's Z tables and ours both take `total_output_net_capacitance` as their load index, and each includes its own Z pin capacitance. The two values differ, so at equal index the two tables are simulated at different external loads. signoff's reference check compares at equal index. The project also compares at equal external load, where the kit's entry at index `C` is set against ours at `C - Cz_kit + Cz_ours`, with `Cz` the pin's `rise_capacitance` for rising tables and its `fall_capacitance` for falling ones.

The written Z value is the threshold charge under the 140 ps reference ramp (Method manual, section Z capacitance at bus speed). The figures before that change, with the 10 ns ramp, are kept beside the new ones.

| cell | corner | Z capacitance, kit (fF) | ours rise/fall, max view, 140 ps ramp (fF) | before, 10 ns ramp (fF) |
|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 2.260 | 3.193 / 3.844 | 3.354 / 4.378 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 2.437 | 5.110 / 5.575 | 5.424 / 6.601 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 2.242 | 3.043 / 3.748 | 3.169 / 4.164 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 2.452 | 4.963 / 5.568 | 5.133 / 6.393 |

## Figures

The medians are of the absolute error of every delay and slew entry of the combinational and three_state_enable arcs. The "our grid" rows sample our delivered grid and look the kit's table up there, as signoff does. The "kit grid" rows sample the kit's own 7 by 7 grid. They come from `python -m hover_bus.checks.reference LIBRARY --kit hd --corner CORNER`, run on libraries that `hover_bus.liberty.write_library` wrote with both cells from the results of `hover-bus lib --refine` (the run of the 140 ps reference ramp), because the delivered tt library holds ebufn_1 alone and ff_n40C_1v95 has none. The "before" columns are the figures of the same command on the libraries of the 10 ns ramp. The same command on libraries written in the same way from the results of `make lib-ci` at commit 62fac60, where the input pins are written at the reference ramp as well, gives every figure of the table unchanged, because the comparison reads only the Z tables and the Z capacitance.

| corner | cells | sampling | entries | equal index | equal external load | offset | before: equal index | before: offset |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | both | our grid | 1162 | 14.24% | 5.23% | +9.01 | 16.03% | +10.80 |
| tt_025C_1v80 | both | kit grid | 784 | 11.78% | 5.44% | +6.35 | 14.08% | +8.65 |
| tt_025C_1v80 | ebufn_1 | kit grid | 392 | 5.81% | 5.77% | +0.03 | 6.66% | +0.89 |
| tt_025C_1v80 | einvp_2 | kit grid | 392 | 21.76% | 4.04% | +17.72 | 25.54% | +21.50 |
| ff_n40C_1v95 | both | our grid | 1282 | 12.38% | 11.69% | +0.69 | 12.72% | +1.03 |
| ff_n40C_1v95 | both | kit grid | 784 | 12.71% | 13.03% | -0.33 | 12.61% | -0.43 |
| ff_n40C_1v95 | ebufn_1 | kit grid | 392 | 11.39% | 14.16% | -2.77 | 11.31% | -2.86 |
| ff_n40C_1v95 | einvp_2 | kit grid | 392 | 14.24% | 10.07% | +4.18 | 15.93% | +5.86 |

The equal-load figures do not move, because they compare at the same external load whatever Z value the index carries. signoff's reference check on the delivered tt library (`signoff run signoff/ci_hd.toml`, ebufn_1 alone) gives 5.48%, the project's "our grid" figure for ebufn_1 (before: 6.05%). ss_125C_1v60 has no kit table.

## Reading

At tt the method agrees with the kit at equal external load (5.2% to 5.8% median). The equal-index figure is set by the Z capacitance offset. The 140 ps reference ramp lowers the written Z values by 0.2 to 1.0 fF, which takes ebufn_1's offset to nothing and einvp_2's from 21.5 to 17.7 points. einvp_2's threshold charge in the max view is still 2.7 to 3.1 fF above the kit's pin capacitance, so its equal-index median of 21.8% misses the 10% bound. The kit's first index (2.94 fF) lies below einvp_2's own first index (5.61 fF), where our table is extrapolated to an external load below zero. einvp_2 therefore stays out of the tt library and stands in `signoff/pending` with these figures.

At ff_n40C_1v95 the offset is small and the miss is in the simulation itself. At equal external load our tables are 10% to 14% from the kit's. At one point (ebufn_1, A to Z rising, 10 ps, 0.5 fF external) the combined models that signoff requires give 65.2 ps, the older `libs.tech/ngspice` models give 54.2 ps, and the kit's table holds 60.0 ps, so neither model set reproduces the kit's ff tables. The corner stays out of the written libraries and stands in `signoff/pending` with these figures. At that corner einvp_2 also misses the bus-equivalence gate (Characterisation of hd, section Bus equivalence), and the same row names it.

No cell or corner went in or out of the written libraries with the change of ramp. ebufn_1 is written at tt and ss_125C_1v60, einvp_2 at ss_125C_1v60.

The disable arcs have no load dependence and are compared apart. Their medians are 14.35% at tt and 28.14% at ff, and ebufn_1's 1 to Z table is furthest from the kit (40% to 46%). signoff does not simulate disable arcs, and the project's second simulation agrees with our definition to 0.3 ps (`hover_bus/checks/second.py`).
