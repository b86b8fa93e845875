# Kit median at equal index and at equal external load

The kit's Z tables and ours both take `total_output_net_capacitance` as their load index, and each includes its own Z pin capacitance. The two values differ, so at equal index the two tables are simulated at different external loads. signoff's reference check compares at equal index. The project also compares at equal external load, where the kit's entry at index `C` is set against ours at `C - Cz_kit + Cz_ours`, with `Cz` the pin's `rise_capacitance` for rising tables and its `fall_capacitance` for falling ones.

| cell | corner | Z capacitance, kit (fF) | Z capacitance, ours rise/fall, max view (fF) |
|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | 2.260 | 3.354 / 4.378 |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | 2.437 | 5.424 / 6.601 |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | 2.242 | 3.169 / 4.164 |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | 2.452 | 5.133 / 6.393 |

## Figures

The medians are of the absolute error of every delay and slew entry of the combinational and three_state_enable arcs. The "our grid" rows sample our delivered grid and look the kit's table up there, as signoff does, and they reproduce signoff's printed figure. The "kit grid" rows sample the kit's own 7 by 7 grid. They come from `python -m hover_bus.checks.reference build/lib/hd/delivered/CORNER.lib --kit hd --corner CORNER`, run on the libraries of `hover-bus lib --refine` with both cells written at every corner, and the signoff figures from `signoff run signoff/ci_hd.toml` on the same libraries.

| corner | cells | sampling | entries | equal index | equal external load | offset |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | both | our grid (signoff: 16.03%) | 1162 | 16.03% | 5.23% | +10.80 |
| tt_025C_1v80 | both | kit grid | 784 | 14.08% | 5.44% | +8.65 |
| tt_025C_1v80 | ebufn_1 | kit grid | 392 | 6.66% | 5.77% | +0.89 |
| tt_025C_1v80 | einvp_2 | kit grid | 392 | 25.54% | 4.04% | +21.50 |
| ff_n40C_1v95 | both | our grid (signoff: 12.72%) | 1282 | 12.72% | 11.69% | +1.03 |
| ff_n40C_1v95 | both | kit grid | 784 | 12.61% | 13.03% | -0.43 |
| ff_n40C_1v95 | ebufn_1 | kit grid | 392 | 11.31% | 14.16% | -2.86 |
| ff_n40C_1v95 | einvp_2 | kit grid | 392 | 15.93% | 10.07% | +5.86 |

With einvp_2 left out at tt, signoff's reference check on the delivered tt library (`signoff run signoff/ci_hd.toml`, ebufn_1 alone) gives 6.05%, and the project's own figure for ebufn_1 at the kit's grid is 6.66% at equal index and 5.77% at equal external load. ss_125C_1v60 has no kit table.

## Reading

At tt the method agrees with the kit at equal external load (5.2% to 5.8% median). The equal-index figure is set by the Z capacitance offset. It costs ebufn_1 0.9 points, as the design review estimated, and einvp_2 21.5 points, because einvp_2's threshold charge in the max view is 3 to 4 fF above the kit's pin capacitance. The kit's first index (2.94 fF) then lies below einvp_2's own first index (5.92 fF), where our table is extrapolated to an external load below zero. einvp_2 is therefore left out of the tt library and stands in `signoff/pending` with these figures.

At ff_n40C_1v95 the offset is small and the miss is in the simulation itself. At equal external load our tables are 12% to 14% from the kit's. At one point (ebufn_1, A to Z rising, 10 ps, 0.5 fF external) the combined models that signoff requires give 65.2 ps, the older `libs.tech/ngspice` models give 54.2 ps, and the kit's table holds 60.0 ps, so neither model set reproduces the kit's ff tables. signoff's own re-simulation of the raw ff library agreed with every entry it sampled. The corner is left out of the written libraries and stands in `signoff/pending` with these figures.

The disable arcs have no load dependence and are compared apart. Their medians are 14.35% at tt and 28.14% at ff, and ebufn_1's 1 to Z table is furthest from the kit (40% to 46%). signoff does not simulate disable arcs, and the project's second simulation agrees with our definition to 0.3 ps (`hover_bus/checks/second.py`).
