import math

import pytest

from hover_bus.checks import unseen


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
