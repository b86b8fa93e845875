# Negative disable delay of ebufn_1

The 1 to Z table (`cell_fall` of `three_state_disable`) of sky130_fd_sc_hd__ebufn_1 at tt_025C_1v80 turns negative at slow slews. This page measures its two slowest entries a second time, reads where on the enable ramp the driver lets go, and shows how OpenSTA uses such an entry. The disable delay is defined in Method manual, section Disable arc, and the reading of the result is in its section Negative disable delay.

## Second simulation

The cases are the two slowest slews of ebufn_1's 1 to Z grid and the slowest slew of einvp_2's disable grid on both edges, read from the committed grids in `tests/cases/grids/hd/tt_025C_1v80/`. Each case ran `hover_bus.checks.second.check_disable`, and the first method's value and the second simulation's waveform were then read back from the pool's cache. The runs were made at commit 1bbc860 on the extracted netlists (`make extract`), with 2 workers, by this command from the repository's root:

```
build/venv/bin/python - <<'EOF'
import json
from hover_bus import cells, characterise, layout, measure
from hover_bus.checks import second
from hover_bus.pool import Pool

pool = Pool(layout.CACHE, layout.RUNS, workers=2)
corner = "tt_025C_1v80"


def slews(short, edge):
    grid = json.loads(layout.grid("hd", corner, short).read_text())
    return next(table["slews"] for table in grid["tables"]
                if table["timing_type"] == "three_state_disable" and table["edge"] == edge)


def at(times, values, instant):
    k = next(k for k, time in enumerate(times) if time >= instant)
    share = (instant - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


cases = [("ebufn_1", "fall", slew) for slew in slews("ebufn_1", "fall")[-2:]]
cases += [("einvp_2", edge, slews("einvp_2", edge)[-1]) for edge in ("rise", "fall")]
for short, edge, slew in cases:
    try:
        second.check_disable(pool, "hd", short, corner, edge, slew)
        verdict = "within the bound"
    except second.SecondError as problem:
        verdict = f"raised: {problem}"
    setup = characterise.setup_for("hd", short, corner)
    first_job = measure.disable_job(setup, cells.arcs(setup.cell)[2], edge, [slew])
    second_job, grid = second.disable_job(setup, edge, slew)
    first_values, values = pool.run([first_job, second_job])
    first = measure.read_disable(first_values, 1)[0] * 1e12
    again = second.disable_delay(setup, values, grid)

    times = [(grid["window"] + k * second.SAMPLE_NS) * 1e-9 for k in range(grid["samples"])]
    current = [values[f"i{k}"] for k in range(grid["samples"])]
    enable = [values[f"v{k}"] for k in range(grid["samples"])]
    start = second.DISABLE_START_NS * 1e-9
    before = [value for time, value in zip(times, current) if time <= start + 1e-18][-1]
    threshold = setup.header.delay_threshold[grid["in_edge"]] / 100 * setup.vdd
    crossing = second._crossing(times, enable, threshold, start, "enable")
    released = second._crossing(times, current, 0.1 * before, start, "hold current")
    print(f"{short} {edge} {slew * 1e3:.1f} ps: first {first:.2f} ps, second {again:.2f} ps, "
          f"difference {again - first:+.2f} ps, enable {at(times, enable, released):.3f} V at the release, "
          f"hold current {100 * at(times, current, crossing) / before:.1f}% of {abs(before) * 1e6:.1f} uA "
          f"at the enable's threshold, check_disable {verdict}")
EOF
```

The enable input's delay threshold is 0.900 V at this corner. The release is the instant at which the hold current has fallen to a tenth of its value before the edge, and the hold current at the threshold is given as a share of that value. The kit's column is the first load column of the kit's table in `sky130_fd_sc_hd__tt_025C_1v80.lib` at the same slew.

| cell | edge | slew (ps) | first method (ps) | second method (ps) | difference (ps) | hold current before the edge (µA) | enable at the release (V) | hold current at the enable's threshold | kit table (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1 to Z | 650.7 | -13.91 | -13.92 | -0.01 | 19.6 | 0.877 | 6.8% | -6.4 |
| sky130_fd_sc_hd__ebufn_1 | 1 to Z | 1500.0 | -56.53 | -56.53 | -0.01 | 19.6 | 0.859 | 4.8% | -58.6 |
| sky130_fd_sc_hd__einvp_2 | 0 to Z | 1500.0 | 103.52 | 103.51 | -0.01 | 116.4 | 0.825 | 21.5% | 55.5 |
| sky130_fd_sc_hd__einvp_2 | 1 to Z | 1500.0 | 491.16 | 491.12 | -0.03 | 38.0 | 0.546 | 99.9% | 381.0 |

`check_disable` raised in none of the four cases, so the two methods agree within the bound of Method manual, section Second disable delay. The first method is the deck that fills the library, and its two ebufn_1 values equal the written entries of the delivered tt library.

## Reading

On ebufn_1's 1 to Z edge the hold current has fallen below a tenth before TE_B reaches its threshold. At the ramp rate of these slews the 23 mV and 41 mV between the release and the threshold take 13.9 ps and 56.9 ps, about the size of the measured delays. At slow slews the delay is therefore set by where on the ramp the driver lets go, and the cell adds almost nothing to it. TE_B drives the gate of the pfet_01v8_hvt between VPWR and the pull-up stack node directly, and that device cuts the driving path.

The other edges cross the threshold first. On einvp_2's 0 to Z edge TE falls and turns off the pull-down nfets that it gates directly, which release only below the threshold. Its 1 to Z edge passes through an internal inverter, and the hold current is still at its full value when TE crosses.

The negative entries are not an artefact of the deck. The two methods use different sources, time steps and readings and agree within 0.03 ps, the waveform shows the driver letting go before the threshold, and the kit's table has the same sign at both slews.

## OpenSTA

`tests/cases/sta/disable_negative.tcl` times one ebufn_1 of the delivered tt library driving the bus port and the receiver `rbuf` of `case2_copy.lib`, whose output is the port `y`. Every input has an input delay of 1 ns and the slew given by `HOVER_BUS_SLEW`, and every output a load of 5 fF. The receiver is not the kit's buf_1, because OpenSTA 3.1.0 times a cell that two libraries hold with the arcs of the last library read, while `report_dcalc` names the first. The library was written from the committed grid by `build/venv/bin/hover-bus lib --cells ebufn_1 --corners tt_025C_1v80 -j 2`, and the case was run once for each slew:

```
HOVER_BUS_SLEW=1.5 HOVER_BUS_LIBERTY=build/lib/hd/delivered/tt_025C_1v80.lib sta -no_init -no_splash -exit tests/cases/sta/disable_negative.tcl
HOVER_BUS_SLEW=0.6507428 HOVER_BUS_LIBERTY=build/lib/hd/delivered/tt_025C_1v80.lib sta -no_init -no_splash -exit tests/cases/sta/disable_negative.tcl
```

| slew (ps) | `1Z` delay in `report_dcalc` (ps) | slew of Z on the `1Z` arc (ps) | min path `te_b` to `y`, Z falls at (ns) | max path `te_b` to `y` |
|---|---|---|---|---|
| 1500.0 | -56.5 | 93.2 | 0.9435 | through the enable arc (`Z1`), 634.3 ps |
| 650.7 | -13.9 | 82.7 | 0.9861 | through the enable arc (`Z1`), 414.4 ps |

OpenSTA read the library without a message. The min path starts with `te_b` rising at 1 ns and takes the `1Z` arc, so Z falls before the edge of `te_b` that released it. The receiver is then timed with the arc's slew, which is the enable arc's `fall_transition`. The max path from `te_b` runs through the enable arc, and the disable arc does not set it.
