import math

import pytest

from hover_bus.checks import unseen
from hover_bus.tables import Bound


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
