# Issue 5, case 2: the disable arc's transition in min analysis

OpenSTA keeps one slew per pin, edge and min or max, merged over every arc into the pin, and it reads 0 to Z as a rise and 1 to Z as a fall. A disable arc with scalar `rise_transition` and `fall_transition` of 0 therefore takes part in the min slew of Z on both edges, although Z never moves on that arc. This page shows the effect on the smallest bus and compares two other ways of writing the disable arc.

## Case

One tri-state driver (`tbuf`, A to Z with three_state TE_B) drives a bus that goes to an output port and to one receiver buffer (`rbuf`, A to X). All three libraries are in `tests/cases/sta/` and differ only in the transition groups of the driver's disable arc.

| item | value |
|---|---|
| input slew on `a` and `te_b` | 100 ps |
| `set_load` on every output port (`bus`, `y`) | 25 fF |
| load index of Z | 30 fF (25 fF, 3 fF of receiver pin, 2 fF of Z) |
| A arc transition at that index | 500 ps on both edges |
| enable arc transition at that index | 520 ps on both edges |
| receiver delay | 52 to 342 ps, rising with input slew and load |

| library | disable arc transitions |
|---|---|
| `case2_zero.lib` | scalar 0, as `hover_bus.liberty` wrote them before this case was fixed |
| `case2_copy.lib` | the enable arc's `rise_transition` and `fall_transition` tables, as `hover_bus.liberty` writes them now |
| `case2_none.lib` | none |

Each library was run in OpenSTA 3.1.0 from `tests/cases/sta/` with the script `case2.tcl` (`report_slews`, `report_dcalc -min` on the driver and on the receiver, `report_checks -path_delay min` and `max` from `a` to `y`):

```
HOVER_BUS_LIBERTY=case2_zero.lib sta -no_init -no_splash -threads 1 -exit case2.tcl
```

The three reports are committed beside the script as `case2_zero.ok`, `case2_copy.ok` and `case2_none.ok`, and the tests run the script again and compare its output with them line by line.

## Results

The A arc's own slew at Z is 500 ps on both edges in every library (`report_dcalc -min -from driver/A -to driver/Z`). Delays and slews are in ps.

| library | `read_liberty` | min slew on Z, rise / fall | max slew on Z | receiver min delay, rise / fall | min path `a` to `y` |
|---|---|---|---|---|---|
| `case2_zero.lib` | no message | 0 / 0 | 520 | 71.3 / 75.3 | 391.3 |
| `case2_copy.lib` | no message | 500 / 500 | 520 | 171.3 / 175.3 | 491.3 |
| `case2_none.lib` | Warning 1210, missing `rise_transition` and `fall_transition` | 0 / 0 | 520 | 71.3 / 75.3 | 391.3 |

The receiver's table gives 171.3 ps (rise) and 175.3 ps (fall) at 500 ps of input slew, which is what the copied tables produce. With the scalar 0 the receiver is looked up at 0 ps and its min delay is 100 ps short on both edges, although the path comes from A and contains no disable event. A disable arc without transition tables is no better, because OpenSTA warns and still takes 0.

The same held for the written library before the fix. The delivered `tt_025C_1v80.lib` of the first hd characterisation run (`hover-bus lib --refine`) was read together with the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, with one `sky130_fd_sc_hd__ebufn_1` driving one `sky130_fd_sc_hd__buf_1` and the same slews and loads as above.

| edge | A arc slew at Z | min slew on Z | buf_1 min delay at 0 ps | buf_1 delay at the A arc slew |
|---|---|---|---|---|
| rise | 565.7 | 0 | 240.7 | 320.5 |
| fall | 201.5 | 0 | 164.6 | 245.3 |

This table is open to doubt. Both libraries read in that run hold a cell named `sky130_fd_sc_hd__ebufn_1`, and OpenSTA 3.1.0 takes the timing arcs of such a cell from the library read last (seen with the delivered and kit libraries read in either order, Negative disable delay of ebufn_1, section OpenSTA). The order of that run was not recorded, so its A arc slews may be the kit's. The run has not been repeated.

## Conclusion

The zero transition of the disable arc reaches min analysis. It sets the min slew of Z to 0 on both edges for every path through Z, so every hold path through a bus driven by these cells is short by the receiver's slew sensitivity (100 ps in the case above, 80 ps on the delivered ebufn_1 into buf_1). Writing the enable arc's transition tables on the disable arc gives Z the A arc's own slew in min analysis and raises no warning. Note that Z's slews are still merged over the A and enable arcs, so the max slew on Z is the enable arc's 520 ps in all three libraries, and a min slew would come from the enable arc wherever its transition is the smaller one.

`tests/test_sta.py` holds both results: with the copied tables the receiver's min delay equals its table at the A arc's slew, and with the scalar 0 the receiver sees 0 ps.

`hover_bus.liberty` now writes each disable arc with the enable arc's transition table for the same edge of Z (`rise_transition` for 0 to Z, `fall_transition` for 1 to Z), on the enable arc's own index. `tests/test_liberty.py` checks that the written tables are equal. Min paths through a loaded bus and a receiver belong to the timed-path check, which is not built yet and stands in `signoff/pending`.
