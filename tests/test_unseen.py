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


def test_nothing_to_judge_or_no_error_fails():
    with pytest.raises(unseen.UnseenError):
        unseen.worst_by_arc([])
    with pytest.raises(unseen.UnseenError):
        unseen.worst_by_arc([row("x", "combinational", math.nan)])
    with pytest.raises(unseen.UnseenError):
        unseen.worst_by_arc([row("x", "combinational", None)])


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text('library ("bad") { cell ("x") { pin ("Z") { direction : output; } }')
    with pytest.raises(Exception):
        unseen.read_tables(path)
    missing_z = tmp_path / "noz.lib"
    missing_z.write_text('library ("noz") {\n  cell ("x") {\n    pin ("A") {\n      direction : "input";\n    }\n  }\n}\n')
    with pytest.raises(unseen.UnseenError, match="no pin Z"):
        unseen.read_tables(missing_z)
