import math

import pytest

from hover_bus import characterise, kit as kitmod, measure, tables
from hover_bus.checks import equivalence
from hover_bus.checks.equivalence import EquivalenceError
from synthetic import synthetic

BOUND = tables.Bound(5.0, 2e-12)


def linear(per_farad, offset=100e-12, calls=None):
    def delay_of(values):
        if calls is not None:
            calls.append(list(values))
        return [offset + per_farad * value for value in values]
    return delay_of


# bracket search

def test_equivalent_finds_the_capacitance_of_a_straight_line():
    delay_of = linear(10e-12 / 1e-15)
    found = equivalence.equivalent(delay_of, 100e-12 + 37.3e-12, 10e-15)
    assert found == pytest.approx(3.73e-15, rel=1e-9)


def test_equivalent_of_a_curve_is_within_a_round_of_the_root():
    def delay_of(values):
        return [50e-12 + 2e-12 * math.sqrt(value / 1e-15) * 1e1 for value in values]
    target = 50e-12 + 2e-12 * math.sqrt(4.2) * 1e1
    found = equivalence.equivalent(delay_of, target, 12e-15)
    assert found == pytest.approx(4.2e-15, rel=1e-4)


def test_equivalent_runs_a_fixed_count_of_points():
    calls = []
    equivalence.equivalent(linear(1e3, calls=calls), 100e-12 + 5e-12, 10e-15)
    assert [len(call) for call in calls] == [2] + [equivalence.PARTS - 1] * equivalence.ROUNDS


@pytest.mark.parametrize("target", [99e-12, 100e-12 + 10e-15 * 1e3 * 1.001])
def test_no_bracket_is_an_error_never_a_value(target):
    with pytest.raises(EquivalenceError, match="no bracket"):
        equivalence.equivalent(linear(1e3), target, 10e-15, label="case")


def test_bracket_ends_are_found():
    assert equivalence.equivalent(linear(1e3), 100e-12, 10e-15) == 0.0
    assert equivalence.equivalent(linear(1e3), 110e-12, 10e-15) == pytest.approx(10e-15, rel=1e-12)


def test_falling_delay_is_an_error():
    def delay_of(values):
        return [100e-12 + (1e3 * value if value in (0.0, 8e-15) else -1e3 * value) for value in values]
    with pytest.raises(EquivalenceError, match="falls"):
        equivalence.equivalent(delay_of, 104e-12, 8e-15)


@pytest.mark.parametrize("delays", [[1e-10], [1e-10, float("nan")], [1e-10, None], [1e-10, "1e-10"]])
def test_garbled_delays_fail(delays):
    with pytest.raises(EquivalenceError):
        equivalence.equivalent(lambda values: delays, 1e-10, 1e-15)


@pytest.mark.parametrize("target, high", [(float("nan"), 1e-15), (1e-10, 0.0), (1e-10, -1e-15), (1e-10, float("inf"))])
def test_bad_target_or_bracket_fails(target, high):
    with pytest.raises(EquivalenceError):
        equivalence.equivalent(linear(1e3), target, high)


# the lumped comparison

def test_compare_just_inside_and_just_past_the_bound():
    inside = equivalence.compare((100e-12, 80e-12), (104.99e-12, 60e-12), BOUND)
    past = equivalence.compare((100e-12, 80e-12), (105.01e-12, 60e-12), BOUND)
    assert inside["ratio"] < 1 < past["ratio"]
    assert past["error_pct"] == pytest.approx(5.01, rel=1e-9)
    assert past["slew_error_pct"] == pytest.approx(-25.0, rel=1e-9)


def test_compare_on_the_floor_below_and_above():
    inside = equivalence.compare((20e-12, 10e-12), (18.01e-12, 10e-12), BOUND)
    past = equivalence.compare((20e-12, 10e-12), (17.99e-12, 10e-12), BOUND)
    assert inside["allowed"] == pytest.approx(2e-12, rel=1e-12)
    assert inside["ratio"] < 1 < past["ratio"]
    assert past["error_pct"] < 0


@pytest.mark.parametrize("bus, lumped", [((None, 1e-10), (1e-10, 1e-10)), ((1e-10, 1e-10), (float("nan"), 1e-10)),
                                         ((1e-10, float("inf")), (1e-10, 1e-10))])
def test_compare_of_a_missing_value_fails(bus, lumped):
    with pytest.raises(EquivalenceError):
        equivalence.compare(bus, lumped, BOUND)


def row(cell, ratio, corner="tt_025C_1v80"):
    return {"cell": cell, "corner": corner, "ratio": ratio, "error_pct": None if ratio is None else 5 * ratio}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_ratio_in_either_order(order):
    rows = [row("a", 0.4), row("a", 1.2), row("b", 0.9)][::order]
    worst = equivalence.worst(rows)
    assert worst[("a", "tt_025C_1v80")]["ratio"] == 1.2
    assert set(equivalence.misses(rows)) == {("a", "tt_025C_1v80")}


def test_ratio_of_exactly_the_bound_passes():
    assert not equivalence.misses([row("a", 1.0 + 1e-12)])
    assert equivalence.misses([row("a", 1.0 + 1e-6)])


@pytest.mark.parametrize("rows", [[], [{"cell": "a", "corner": "tt_025C_1v80"}],
                                  [row("a", float("nan"))], [row("a", None)]])
def test_missing_or_garbled_rows_fail(rows):
    with pytest.raises(EquivalenceError):
        equivalence.worst(rows)


# written value and check set

def z_result():
    result = synthetic("einvp_2")
    result["charges"] = {"Z": {"A=0": {"rise": {"threshold": 1.9e-15}, "fall": {"threshold": 5.5e-15}},
                               "A=1": {"rise": {"threshold": 5.1e-15}, "fall": {"threshold": 1.9e-15}}}}
    return result


def test_written_value_per_state_and_edge():
    result = z_result()
    assert equivalence.written_value(result, 0, "fall") == 5.5e-15
    assert equivalence.written_value(result, 1, "rise") == 5.1e-15


@pytest.mark.parametrize("change", [
    lambda result: result["charges"]["Z"].pop("A=1"),
    lambda result: result["charges"]["Z"]["A=1"]["rise"].pop("threshold"),
    lambda result: result["charges"]["Z"]["A=1"]["rise"].update(threshold=-1e-15),
    lambda result: result["charges"]["Z"]["A=1"]["rise"].update(threshold="5.1e-15"),
    lambda result: result.pop("charges"),
])
def test_missing_or_garbled_written_value_fails(change):
    result = z_result()
    change(result)
    with pytest.raises(EquivalenceError):
        equivalence.written_value(result, 1, "rise")


def test_check_set_is_off_the_grid_and_inside_it():
    result = z_result()
    cases = equivalence.check_set(result)
    enable = {entry["edge"]: entry for entry in result["tables"] if entry["timing_type"] == "three_state_enable"}
    assert len(cases) == 2 * 2 * (equivalence.DRAWN + 2)
    for case in cases:
        entry = enable[case.edge]
        assert entry["slews"][0] < case.slew < entry["slews"][-1] and case.slew not in entry["slews"]
        assert entry["loads_ext"][0] < case.load < result["max_load_ext"] and case.load not in entry["loads_ext"]
    assert {case.tag for case in cases} == {"drawn", "last_slew", "last_load"}
    assert cases == equivalence.check_set(z_result())


def test_check_set_needs_both_enable_tables():
    result = z_result()
    result["tables"] = [entry for entry in result["tables"]
                        if not (entry["timing_type"] == "three_state_enable" and entry["edge"] == "fall")]
    with pytest.raises(EquivalenceError, match="enable table"):
        equivalence.check_set(result)


# largest and least over A

@pytest.mark.parametrize("order", [1, -1])
def test_views_pick_over_a_in_either_order(order):
    states = list({"A=0": {"rise": {"threshold": 1.9e-15}, "fall": {"threshold": 5.5e-15}},
                   "A=1": {"rise": {"threshold": 5.1e-15}, "fall": {"threshold": 1.8e-15}}}.items())[::order]
    per_state = dict(states)
    assert characterise.pin_capacitance(per_state, max) == {"rise": 5.1e-15, "fall": 5.5e-15, "capacitance": 5.5e-15}
    assert characterise.pin_capacitance(per_state, min) == {"rise": 1.9e-15, "fall": 1.8e-15, "capacitance": 1.9e-15}


# ramps of the charge table

def test_ramp_times_of_hd():
    ramps = characterise.ramp_times(kitmod.header("hd"))
    assert len(ramps) >= 6
    assert ramps[0] == pytest.approx(30e-12, rel=1e-12)
    assert ramps[-1] == pytest.approx(1.5e-9 / 0.6, rel=1e-12)
    ratios = [second / first for first, second in zip(ramps, ramps[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-9)


def test_ramp_times_take_no_derate():
    header = kitmod.header("hd")
    derated = header.__class__(**{**header.__dict__, "derate": 0.75})
    assert characterise.ramp_times(derated) == characterise.ramp_times(header)


@pytest.mark.parametrize("ramp, step", [(10e-9, 5e-12), (2.5e-9, 5e-12), (1e-9, 5e-12), (999e-12, 2e-12),
                                        (140e-12, 0.5e-12), (30e-12, 0.1e-12), (20e-12, 0.1e-12), (19.9e-12, 0.05e-12)])
def test_charge_step(ramp, step):
    assert measure.charge_step(ramp) == step


def test_too_short_a_ramp_fails():
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.charge_step(1e-12)
