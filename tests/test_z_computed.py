import math
from types import SimpleNamespace

import pytest

from hover_bus.checks import z_computed, z_static
from hover_bus.checks.z_computed import ZComputedError

FF = 1e-15
CELL = "sky130_fd_sc_hd__ebufn_1"


def static_row(threshold=3.0 * FF, state="A=1", edge="rise", corner="tt_025C_1v80", cell=CELL, written=2.0 * FF):
    return {
        "cell": cell, "corner": corner, "state": state, "edge": edge, "threshold": threshold, "written": written,
        "ramp": 640e-9, "leakage": 0.0, "node_starts": {"a_383_297": 0.478, "a_531_47": 0.0}, "spread": 0.4 * FF,
        "starts": {start: {"threshold": threshold + index * 0.2 * FF} for index, start in enumerate(z_static.STARTS)},
    }


def charge_of(values):
    """A stand-in for the computation that returns the threshold charge given for each state and edge."""
    calls = []

    def charge(kit, short, corner, a, edge, starts):
        calls.append((kit, short, corner, a, edge, dict(starts)))
        return SimpleNamespace(threshold=values[(a, edge)])

    return charge, calls


# bound

@pytest.mark.parametrize("reference, computed, passed", [
    (3.0 * FF, 3.1999 * FF, True),
    (3.0 * FF, 3.2001 * FF, False),
    (3.0 * FF, 2.7999 * FF, False),
    (6.0 * FF, 6.2994 * FF, True),
    (6.0 * FF, 6.3006 * FF, False),
    (6.0 * FF, 5.6994 * FF, False),
])
def test_bound_is_five_percent_or_a_fifth_of_a_femtofarad(reference, computed, passed):
    row = z_computed.compare_row(static_row(threshold=reference), computed)
    assert (row["ratio"] <= 1) is passed
    assert row["allowed"] == pytest.approx(max(0.05 * reference, 0.2 * FF), rel=1e-12)
    assert row["error_pct"] == pytest.approx(100 * (computed - reference) / reference, rel=1e-9)


def test_rows_are_compared_at_their_own_state_edge_and_start():
    rows = [static_row(state="A=0", edge="fall", threshold=2.0 * FF), static_row(state="A=1", edge="rise")]
    charge, calls = charge_of({(0, "fall"): 2.1 * FF, (1, "rise"): 3.3 * FF})
    found = z_computed.computed_rows("hd", rows, charge=charge)
    assert [(call[1], call[3], call[4]) for call in calls] == [("ebufn_1", 0, "fall"), ("ebufn_1", 1, "rise")]
    assert calls[0][5] == rows[0]["node_starts"]
    assert [row["computed"] for row in found] == [2.1 * FF, 3.3 * FF]
    assert [row["ratio"] <= 1 for row in found] == [True, False]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_and_misses_in_both_orders(order):
    rows = [z_computed.compare_row(static_row(edge="rise"), 3.1 * FF),
            z_computed.compare_row(static_row(edge="fall"), 3.25 * FF)]
    ordered = [rows[index] for index in order]
    assert z_computed.worst(ordered)[(CELL, "tt_025C_1v80")]["edge"] == "fall"
    assert [row["edge"] for row in z_computed.misses(ordered)] == ["fall"]


def test_nothing_to_judge_fails():
    with pytest.raises(ZComputedError):
        z_computed.misses([])


@pytest.mark.parametrize("change, message", [
    ({"threshold": math.nan}, "quasi-static threshold charge"),
    ({"threshold": -1e-15}, "quasi-static threshold charge"),
    ({"threshold": None}, "quasi-static threshold charge"),
    ({"written": "2"}, "written value"),
    ({"starts": {"operating_point": {"threshold": 3e-15}}}, "start study"),
])
def test_missing_or_garbled_row_fails(change, message):
    row = static_row()
    row.update(change)
    with pytest.raises(ZComputedError, match=message):
        z_computed.compare_row(row, 3.0 * FF)


@pytest.mark.parametrize("change, message", [
    ({"state": "A=2"}, "is not A=0 or A=1"),
    ({"node_starts": {}}, "no stated start"),
    ({"cell": "sky130_fd_sc_hd__buf_1"}, "not a built cell"),
])
def test_row_the_computation_cannot_take_fails(change, message):
    row = static_row()
    row.update(change)
    charge, _ = charge_of({(1, "rise"): 3.0 * FF})
    with pytest.raises(ZComputedError, match=message):
        z_computed.computed_rows("hd", [row], charge=charge)


def test_command_fails_on_a_miss_and_names_it(monkeypatch, tmp_path, capsys):
    rows = [static_row(edge="rise"), static_row(edge="fall", threshold=4.0 * FF)]
    monkeypatch.setattr(z_static, "measure_all", lambda kit, shorts, corners, workers: (rows, {"ebufn_1/tt": 1.0}))
    charge, _ = charge_of({(1, "rise"): 3.1 * FF, (1, "fall"): 4.5 * FF})
    monkeypatch.setattr(z_computed.zcharge, "cell_charge", charge)
    monkeypatch.setattr(z_computed, "hand_rows", lambda kit, rows: [])
    code = z_computed.main(["--cells", "ebufn_1", "--corners", "ss_125C_1v60", "-j", "1",
                            "--json", str(tmp_path / "z.json")])
    out = capsys.readouterr().out
    assert code == 1
    assert f"z charge miss: {CELL} tt_025C_1v80 A=1 fall: computed 4.500 fF, ngspice 4.000 fF" in out
    assert "A=1 rise:" not in out
    assert (tmp_path / "z.json").is_file()


def test_command_without_its_hand_check_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(z_static, "measure_all", lambda kit, shorts, corners, workers: ([static_row()], {}))
    charge, _ = charge_of({(1, "rise"): 3.0 * FF})
    monkeypatch.setattr(z_computed.zcharge, "cell_charge", charge)
    monkeypatch.setattr(z_computed, "hand_rows", lambda kit, rows: [])
    code = z_computed.main(["--cells", "ebufn_1", "--corners", "tt_025C_1v80", "-j", "1",
                            "--json", str(tmp_path / "z.json")])
    assert code == 1
    assert "hand check: no point" in capsys.readouterr().err


def test_command_refuses_a_kit_not_built(capsys):
    assert z_computed.main(["--kit", "nokit", "-j", "1"]) == 2
    assert capsys.readouterr().err.startswith("hover-bus: ")


def test_page_names_its_command_and_every_row():
    rows = [z_computed.compare_row(static_row(edge="rise"), 3.1 * FF),
            z_computed.compare_row(static_row(edge="fall"), 3.25 * FF)]
    data = {"kit": "hd", "rows": rows, "bound": {"relative": 0.05, "absolute": 0.2 * FF}, "hand_bound": 0.02,
            "hand": [{"term": "overlap", "device": "X5", "side": "drain", "code": 1.01e-16, "hand": 1e-16,
                      "error": 0.01, "passed": True}], "ngspice_cpu_seconds": {"ebufn_1/tt_025C_1v80": 12.5}}
    text = z_computed.page(data, "make zcharge-page", "0123abc")
    assert "Written by `make zcharge-page` at commit 0123abc" in text
    assert f"| {CELL} | tt_025C_1v80 | 1 | fall | 3.000 | 3.250 | +8.33 | +0.250 | 0.200 |" in text
    assert "2 rows, 1 past the bound." in text
    assert "| overlap | X5 | drain | 0.10100 | 0.10000 | +1.00 |" in text
    assert "12.5 ngspice core-s over 1 cells and corners" in text
