import math

import numpy as np
import pytest

from hover_bus.tables import (
    Bound,
    Table,
    TableError,
    allowed,
    error_ratio,
    log_axis,
    refine_grid,
    unseen_points,
    within,
    worst,
)

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.005, 0.02, 0.08]
VALUES = [
    [0.11, 0.15, 0.27, 0.71],
    [0.14, 0.19, 0.33, 0.80],
    [0.26, 0.33, 0.50, 1.02],
]


def lerp(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def expected(slew, load, i, j):
    low = lerp(load, LOADS[j], LOADS[j + 1], VALUES[i][j], VALUES[i][j + 1])
    high = lerp(load, LOADS[j], LOADS[j + 1], VALUES[i + 1][j], VALUES[i + 1][j + 1])
    return lerp(slew, SLEWS[i], SLEWS[i + 1], low, high)


# interpolation

@pytest.mark.parametrize("slew, load, i, j", [
    (0.05, 0.003, 0, 0),
    (0.07, 0.012, 0, 1),
    (0.3, 0.012, 1, 1),
    (0.07, 0.05, 0, 2),
    (0.3, 0.05, 1, 2),
    (0.8, 0.1, 1, 2),
    (0.005, 0.0005, 0, 0),
    (0.8, 0.0005, 1, 0),
    (0.002, 0.15, 0, 2),
])
def test_lookup_matches_bilinear(slew, load, i, j):
    table = Table(SLEWS, LOADS, VALUES)
    assert table.lookup(slew, load) == pytest.approx(expected(slew, load, i, j), rel=1e-12)


def test_lookup_on_grid_returns_entry():
    table = Table(SLEWS, LOADS, VALUES)
    assert table.lookup(0.1, 0.02) == pytest.approx(0.33, rel=1e-12)
    assert table.lookup(0.5, 0.08) == pytest.approx(1.02, rel=1e-12)


def test_single_load_is_constant_along_load():
    table = Table(SLEWS, [0.01], [0.2, 0.3, 0.7])
    reference = lerp(0.3, 0.1, 0.5, 0.3, 0.7)
    assert table.lookup(0.3, 0.0) == pytest.approx(reference, rel=1e-12)
    assert table.lookup(0.3, 5.0) == pytest.approx(reference, rel=1e-12)


def test_repeated_table_copies_slew_values_along_load():
    table = Table.repeated(SLEWS, LOADS, [0.2, 0.3, 0.7])
    assert table.values.shape == (3, 4)
    assert table.lookup(0.3, 0.003) == pytest.approx(table.lookup(0.3, 0.05), rel=1e-12)


def test_lookup_rejects_nan():
    with pytest.raises(ValueError):
        Table(SLEWS, LOADS, VALUES).lookup(math.nan, 0.01)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([0.01, 0.1, 0.1], LOADS, VALUES),
    (SLEWS, [0.001, 0.02, 0.005, 0.08], VALUES),
    (SLEWS, LOADS, [row[:3] for row in VALUES]),
    (SLEWS, LOADS, VALUES[:2]),
    (SLEWS, LOADS, [VALUES[0], VALUES[1], [0.26, math.nan, 0.50, 1.02]]),
    ([0.01, math.inf, 0.5], LOADS, VALUES),
    ([], LOADS, VALUES),
])
def test_table_rejects_bad_input(index_1, index_2, values):
    with pytest.raises(ValueError):
        Table(index_1, index_2, values)


def test_log_axis():
    axis = log_axis(0.01, 1.0, 5)
    assert axis[0] == pytest.approx(0.01) and axis[-1] == pytest.approx(1.0)
    assert np.allclose(axis[1:] / axis[:-1], math.sqrt(10))
    for first, last, count in [(0.0, 1.0, 3), (1.0, 0.5, 3), (0.01, 1.0, 1)]:
        with pytest.raises(ValueError):
            log_axis(first, last, count)


# error bounds

# values in ns here, so the 2 ps floor is 0.002

@pytest.mark.parametrize("reference, pct, floor, bound", [
    (1.0, 5, 0.002, 0.05),
    (0.02, 5, 0.002, 0.002),
    (-1.0, 5, 0.002, 0.05),
    (1.0, 2.5, 0.001, 0.025),
    (0.02, 2.5, 0.001, 0.001),
    (100e-12, 5, 2e-12, 5e-12),
    (20e-12, 5, 2e-12, 2e-12),
])
def test_allowed(reference, pct, floor, bound):
    assert allowed(reference, pct, floor) == pytest.approx(bound, rel=1e-12)


@pytest.mark.parametrize("reference, at_bound, past_bound, pct, floor", [
    (1.0, 1.05, 1.0501, 5, 0.002),
    (1.0, 0.95, 0.9499, 5, 0.002),
    (0.02, 0.022, 0.0221, 5, 0.002),
    (0.02, 0.018, 0.0179, 5, 0.002),
    (1.0, 1.025, 1.0251, 2.5, 0.001),
    (0.02, 0.021, 0.02101, 2.5, 0.001),
    (20e-12, 22e-12, 22.01e-12, 5, 2e-12),
])
def test_within_at_and_just_past_bound(reference, at_bound, past_bound, pct, floor):
    assert within(reference, at_bound, pct, floor)
    assert not within(reference, past_bound, pct, floor)
    bound = Bound(pct, floor)
    assert bound.within(reference, at_bound) and not bound.within(reference, past_bound)


def test_half_bound():
    half = Bound(5, 2e-12).half()
    assert (half.pct, half.floor) == (2.5, 1e-12)
    assert half.allowed(1e-9) == pytest.approx(0.025e-9, rel=1e-12)
    assert half.allowed(0.02e-9) == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("pct, floor", [(5, 0), (-5, 2e-12), (math.nan, 2e-12), (5, None)])
def test_bound_rejects_bad_values(pct, floor):
    with pytest.raises(TableError):
        Bound(pct, floor)


@pytest.mark.parametrize("reference, model, pct, floor", [
    (math.nan, 1.0, 5, 0.002),
    (1.0, None, 5, 0.002),
    (1.0, "late", 5, 0.002),
    (0.0, 0.0, 0, 0),
    (1.0, 1.0, -5, 0.002),
])
def test_error_ratio_rejects_bad_input(reference, model, pct, floor):
    with pytest.raises(ValueError):
        error_ratio(reference, model, pct, floor)


def test_worst_picks_greatest_ratio_in_either_order():
    wide = ("wide", 10.0, 10.2, 5, 0.002)
    narrow = ("narrow", 0.02, 0.023, 5, 0.002)
    assert worst([wide, narrow]) is narrow
    assert worst([narrow, wide]) is narrow


@pytest.mark.parametrize("rows", [
    [],
    [("a", 1.0, 1.01, 5, 0.002), ("b", 1.0, math.nan, 5, 0.002)],
    [("a", None, 1.01, 5, 0.002)],
])
def test_worst_rejects_bad_rows(rows):
    with pytest.raises(ValueError):
        worst(rows)


# grid refinement

HALF = Bound(2.5, 0.001)

def arc(slew, load):
    return {
        "delay": 0.05 + 0.3 * slew + 4 * load + 2 * slew * load + 15 * load**2,
        "transition": 0.02 + 0.8 * slew**2 + 6 * load,
    }


class Recorder:
    def __init__(self, function):
        self.function = function
        self.points = []

    def __call__(self, points):
        self.points += points
        return {point: self.function(*point) for point in points}


def test_refine_converges_without_repeating_points():
    measure = Recorder(arc)
    slews, loads = log_axis(0.01, 1.5, 3), log_axis(0.0005, 0.2, 3)
    result = refine_grid(slews, loads, measure, ("delay", "transition"), HALF)

    assert result.converged and result.worst is None
    assert len(result.slews) > 3 and len(result.loads) > 3
    assert len(measure.points) == len(set(measure.points)) == result.simulated

    for quantity in ("delay", "transition"):
        table = result.table(quantity)
        for s0, s1 in zip(result.slews[:-1], result.slews[1:]):
            for load in result.loads:
                slew = (s0 + s1) / 2
                assert HALF.within(arc(slew, load)[quantity], table.lookup(slew, load))
        for l0, l1 in zip(result.loads[:-1], result.loads[1:]):
            for slew in result.slews:
                load = (l0 + l1) / 2
                assert HALF.within(arc(slew, load)[quantity], table.lookup(slew, load))


def test_refine_stops_at_cap_with_worst_miss():
    result = refine_grid([0.01, 0.12, 1.5], [0.0005, 0.01, 0.2], Recorder(arc),
                         ("delay", "transition"), HALF, cap=4)
    assert not result.converged
    assert len(result.slews) <= 4 and len(result.loads) <= 4
    miss = result.worst
    assert miss.ratio > 1
    assert miss.reference == pytest.approx(arc(*miss.point)[miss.quantity], rel=1e-12)
    assert miss.model == pytest.approx(result.table(miss.quantity).lookup(*miss.point), rel=1e-12)


@pytest.mark.parametrize("bump, loads", [
    (0.001, [1.0, 3.0]),
    (0.00101, [1.0, 2.0, 3.0]),
])
def test_refine_splits_just_past_half_bound(bump, loads):
    def bowl(slew, load):
        return {"disable": 0.01 - bump * (load - 1) * (load - 3)}

    result = refine_grid([0.1], [1.0, 3.0], Recorder(bowl), "disable", HALF, along=("load",))
    assert result.converged
    assert result.loads.tolist() == loads


def test_refine_slew_only_keeps_single_load():
    def disable(slew, load):
        return {"disable": 0.04 + 0.5 * slew**2}

    result = refine_grid([0.01, 1.5], [0.005], Recorder(disable), ("disable",), HALF, along=("slew",))
    assert result.converged
    assert result.loads.tolist() == [0.005]
    assert len(result.slews) > 2


def test_refine_propagates_measure_error():
    def broken(points):
        raise RuntimeError("ngspice did not converge")

    with pytest.raises(RuntimeError, match="ngspice"):
        refine_grid([0.01, 1.5], [0.001, 0.2], broken, ("delay",), HALF)


@pytest.mark.parametrize("reply", [
    lambda points: {},
    lambda points: {point: {"delay": math.nan} for point in points},
    lambda points: {point: {"transition": 0.1} for point in points},
])
def test_refine_rejects_incomplete_measure(reply):
    with pytest.raises(ValueError):
        refine_grid([0.01, 1.5], [0.001, 0.2], reply, ("delay",), HALF)


@pytest.mark.parametrize("slews, cap, along", [
    ([0.01, 0.1, 0.5], 2, ("slew",)),
    ([0.01, 0.5], 24, ("pin",)),
    ([0.01, 0.5], 24, ()),
])
def test_refine_rejects_bad_setup(slews, cap, along):
    with pytest.raises(ValueError):
        refine_grid(slews, [0.001, 0.2], Recorder(arc), ("delay",), HALF, cap=cap, along=along)


# unseen points

def test_unseen_points_are_off_grid_and_repeatable():
    slews, loads = [0.01, 0.1, 0.5, 1.5], [0.001, 0.01, 0.05, 0.2]
    points = unseen_points(slews, loads, seed=7)
    assert points == unseen_points(slews, loads, seed=7)
    assert points != unseen_points(slews, loads, seed=8)

    tags = [tag for _, _, tag in points]
    assert tags.count("drawn") == 6 and tags.count("last_slew") == 1 and tags.count("last_load") == 1
    for slew, load, tag in points:
        assert slews[0] < slew < slews[-1] and slew not in slews
        assert loads[0] < load < loads[-1] and load not in loads
        if tag == "last_slew":
            assert slews[-2] < slew
        if tag == "last_load":
            assert loads[-2] < load


@pytest.mark.parametrize("slews, count", [([0.01], 6), ([0.01, 0.5], 0), ([0.5, 0.01], 6)])
def test_unseen_points_rejects_bad_input(slews, count):
    with pytest.raises(ValueError):
        unseen_points(slews, [0.001, 0.2], seed=1, count=count)


def test_unseen_points_slew_only():
    points = unseen_points([0.01, 0.1, 1.5], [0.005], seed=3, count=4)
    assert len(points) == 5
    assert all(load == 0.005 and slew not in (0.01, 0.1, 1.5) for slew, load, _ in points)
    assert points[-1][2] == "last_slew" and points[-1][0] > 0.1
