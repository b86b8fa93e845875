import math

import numpy as np
import pytest

from hover_bus import characterise, layout, liberty
from hover_bus.checks import unseen
from hover_bus.tables import Bound, Table
from synthetic import WRITTEN_BY, synthetic


def row(cell, timing, ratio, edge="rise", quantity="delay"):
    return {"cell": cell, "corner": "tt_025C_1v80", "timing_type": timing, "edge": edge, "quantity": quantity, "ratio": ratio}


def test_worst_of_each_arc_in_both_orders():
    rows = [row("x", "combinational", 0.4), row("x", "combinational", 0.9, edge="fall"), row("x", "three_state_enable", 0.2)]
    for ordered in (rows, rows[::-1]):
        worst = unseen.worst_by_arc(ordered)
        assert worst[("x", "tt_025C_1v80", "combinational")]["edge"] == "fall"
        assert worst[("x", "tt_025C_1v80", "three_state_enable")]["ratio"] == 0.2


def test_just_past_the_bound_misses():
    rows = [row("x", "combinational", 1.0), row("x", "three_state_enable", 1.0001)]
    missed = unseen.misses(rows)
    assert list(missed) == [("x", "tt_025C_1v80", "three_state_enable")]


def test_counts_by_arc():
    rows = [row("x", "combinational", 0.4), row("x", "combinational", 0.9, edge="fall"), row("y", "combinational", 0.2)]
    assert unseen.counts(rows) == {("x", "tt_025C_1v80", "combinational"): 2, ("y", "tt_025C_1v80", "combinational"): 1}


def test_nothing_to_judge_or_no_error_fails():
    with pytest.raises(unseen.UnseenError):
        unseen.worst_by_arc([])
    with pytest.raises(unseen.UnseenError):
        unseen.worst_by_arc([row("x", "combinational", math.nan)])
    with pytest.raises(unseen.UnseenError):
        unseen.worst_by_arc([row("x", "combinational", None)])


@pytest.mark.parametrize("reference, model, percent, ratio", [
    (-61e-12, -62.17e-12, -1.918, 0.3836),
    (61e-12, 62.17e-12, 1.918, 0.3836),
    (-61e-12, -59.83e-12, 1.918, 0.3836),
    (100e-12, 105.01e-12, 5.01, 1.002),
])
def test_point_error_takes_the_sign_of_the_difference(reference, model, percent, ratio):
    result = {"cell": "x", "corner": "tt_025C_1v80"}
    row = unseen.point_row(result, "three_state_enable", "fall", "delay", "drawn", 1e-9, 3e-15, reference, model,
                           Bound(5, 2e-12))
    assert row["error_pct"] == pytest.approx(percent, rel=1e-3)
    assert row["ratio"] == pytest.approx(ratio, rel=1e-3)
    assert row["allowed"] == pytest.approx(max(0.05 * abs(reference), 2e-12), rel=1e-12)


# the check against a written library

class Recorded:
    def __init__(self, table):
        self.table, self.indices = table, []

    def lookup(self, slew, load):
        self.indices.append((slew, load))
        return self.table.lookup(slew, load)


def measured(kind, calls):
    def factory(pool, setup, arc, edge):
        def run(points):
            calls.append((kind, arc.timing_type, edge))
            return {(slew, load): {"delay": 1e-10 + 0.5 * slew, "transition": 2e-10 + load * 1e3} for slew, load in points}
        return run
    return factory


@pytest.fixture
def written(monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "table_measure", measured("table", calls))
    monkeypatch.setattr(characterise, "disable_measure", measured("disable", calls))
    result = synthetic()
    library = liberty.read_text(liberty.render_library("hd", result["corner"], [result], provenance=WRITTEN_BY), "made-up library")
    return result, library, calls


def test_each_table_is_looked_up_at_its_own_edge(written):
    result, library, calls = written
    z = library[result["cell"]]["Z"]
    assert z.capacitance["rise"] != z.capacitance["fall"]
    for key in z.tables:
        z.tables[key] = Recorded(z.tables[key])
    rows = unseen.check_cell(None, result, library)

    assert sorted(calls) == sorted([("disable", "three_state_disable", edge) for edge in ("rise", "fall")] +
                                   [("table", timing, edge) for timing in ("combinational", "three_state_enable")
                                    for edge in ("rise", "fall")])
    assert {row["quantity"] for row in rows if row["timing_type"] == "three_state_disable"} == {"delay"}
    entries = {(entry["timing_type"], entry["edge"]): entry for entry in result["tables"]}
    for row in rows:
        entry = entries[(row["timing_type"], row["edge"])]
        grid = Table(entry["slews"], entry["loads_ext"], entry["values"][row["quantity"]])
        assert row["table"] == pytest.approx(grid.lookup(row["slew"], row["load_ext"]))
        reference = 1e-10 + 0.5 * row["slew"] if row["quantity"] == "delay" else 2e-10 + row["load_ext"] * 1e3
        assert row["ngspice"] == reference
    assert len(rows) == 4 * 8 * 2 + 2 * 7

    indices = {}
    for row in rows:
        shift = 0.0 if row["timing_type"] == "three_state_disable" else z.capacitance[row["edge"]]
        key = (row["timing_type"], unseen.QUANTITY[(row["quantity"], row["edge"])])
        indices.setdefault(key, []).append((row["slew"], row["load_ext"] + shift))
    for (timing, _, kind), table in z.tables.items():
        assert table.indices == indices.get((timing, kind), []), (timing, kind)


def test_written_library_without_a_table_or_the_cell_fails(written):
    result, library, _ = written
    del library[result["cell"]]["Z"].tables[("combinational", "A", "fall_transition")]
    with pytest.raises(unseen.UnseenError, match="no fall_transition table"):
        unseen.check_cell(None, result, library)
    with pytest.raises(unseen.UnseenError, match="not in the written library"):
        unseen.check_cell(None, result, {})


# where the drawn points fall

def test_drawn_points_reach_every_interval_of_the_committed_grids():
    reached = {"slews": set(), "loads_ext": set()}
    for path in sorted(layout.GRIDS.rglob("*.json")):
        grid = characterise.read_grid(path)
        for entry in grid["tables"]:
            _, points = unseen.points_of(grid, entry)
            for position, name in enumerate(reached):
                axis = np.array(entry[name])
                for point in points:
                    if point[2] != "drawn" or axis.size < 2:
                        continue
                    index = int(np.searchsorted(axis, point[position])) - 1
                    assert axis[index] < point[position] < axis[index + 1]
                    # counted from the start, and from the end as a negative number
                    reached[name] |= {index, index - (axis.size - 1)}

    # the shortest committed axis has seven points
    for name, found in reached.items():
        assert {*range(6), *range(-6, 0)} <= found, name
