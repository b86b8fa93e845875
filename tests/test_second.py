import io
import math
from types import SimpleNamespace

import pytest

from hover_bus.checks import second
from hover_bus.checks.second import SecondError, compare, distinct
from hover_bus.pool import Pool

CORNER = "tt_025C_1v80"
VDD = 1.8
FAKE_SETUP = SimpleNamespace(vdd=VDD, header=SimpleNamespace(delay_threshold={"rise": 50.0, "fall": 50.0}))


# real runs at tt

@pytest.mark.ngspice
def test_every_kind_agrees_at_tt(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "run", workers=2, progress=io.StringIO())
    rows = second.run_all(pool)

    assert len(rows) == 20
    assert pool.stats["ngspice_runs"] == 24
    for row in rows:
        assert abs(row.error) <= row.allowed
    assert sum("disable delay" in row.figure for row in rows) == 4

    # every first rise fed against the second fall of its own point
    by_figure = {row.figure: row for row in rows}
    pairs = (("/rise ", "/fall ", second.CHARGE_PCT, second.CHARGE_FLOOR_FF),
             ("/0 to Z/", "/1 to Z/", second.DISABLE_PCT, second.DISABLE_FLOOR_PS))
    swapped = 0
    for rise, fall, pct, floor in pairs:
        for row in rows:
            if rise in row.figure:
                other = by_figure[row.figure.replace(rise, fall)]
                with pytest.raises(SecondError):
                    compare(row.figure, row.first, other.second, pct, floor)
                swapped += 1
    assert swapped == 10


# comparison

def test_percentage_bound():
    assert compare("c", 10.0, 10.299, 3.0, 0.02).allowed == pytest.approx(0.3)
    compare("c", 10.0, 9.701, 3.0, 0.02)
    compare("c", 10.0, 10.3, 3.0, 0.02)
    with pytest.raises(SecondError):
        compare("c", 10.0, 10.301, 3.0, 0.02)
    with pytest.raises(SecondError):
        compare("c", 10.0, 9.699, 3.0, 0.02)


def test_absolute_bound():
    assert compare("d", 10.0, 10.49, 2.0, 0.5).allowed == 0.5
    compare("d", 10.0, 9.51, 2.0, 0.5)
    with pytest.raises(SecondError):
        compare("d", 10.0, 10.51, 2.0, 0.5)
    with pytest.raises(SecondError):
        compare("d", 10.0, 9.49, 2.0, 0.5)


def test_swapped_edge_fails():
    with pytest.raises(SecondError):
        compare("Z rise against fall", 2.0079, 4.3527, second.CHARGE_PCT, second.CHARGE_FLOOR_FF)
    with pytest.raises(SecondError):
        compare("0 to Z against 1 to Z", 68.2369, 16.6040, second.DISABLE_PCT, second.DISABLE_FLOOR_PS)


def test_factor_of_two_fails():
    with pytest.raises(SecondError):
        compare("Z rise", 2.0079, 2 * 2.0079, second.CHARGE_PCT, second.CHARGE_FLOOR_FF)
    with pytest.raises(SecondError):
        compare("1 to Z", 16.7446, 16.7446 / 2, second.DISABLE_PCT, second.DISABLE_FLOOR_PS)


@pytest.mark.parametrize("value", [None, "", "2.0 fF", "nan", math.inf, True, [2.0]])
def test_missing_or_garbled_value_fails(value):
    with pytest.raises(SecondError):
        compare("c", 2.0, value, 3.0, 0.02)
    with pytest.raises(SecondError):
        compare("c", value, 2.0, 3.0, 0.02)


def test_negative_bound_fails():
    with pytest.raises(SecondError):
        compare("c", 2.0, 2.0, -3.0, 0.02)


@pytest.mark.parametrize("one, other", [(10.0, 10.7), (10.7, 10.0)])
def test_distinct_just_past(one, other):
    distinct("edges", one, other, 3.0, 0.02)


@pytest.mark.parametrize("one, other", [(10.0, 10.6), (10.6, 10.0), (0.1, 0.139), (0.139, 0.1)])
def test_distinct_just_inside_fails(one, other):
    with pytest.raises(SecondError):
        distinct("edges", one, other, 3.0, 0.02)


@pytest.mark.parametrize("one, other", [(0.1, 0.141), (0.141, 0.1)])
def test_distinct_on_the_floor(one, other):
    distinct("edges", one, other, 3.0, 0.02)


# charge read-back

def test_read_charge():
    values = {"rise_elapsed": 2e-15 * 0.9 / second.DRIVE_A, "fall_elapsed": 4e-15 * 0.9 / second.DRIVE_A}
    found = second.read_charge(FAKE_SETUP, values, "z")
    assert found["rise"] == pytest.approx(2.0)
    assert found["fall"] == pytest.approx(4.0)


@pytest.mark.parametrize("values", [
    {"rise_elapsed": 1.8e-9},
    {"rise_elapsed": 1.8e-9, "fall_elapsed": "x"},
    {"rise_elapsed": 1.8e-9, "fall_elapsed": -1e-12},
    {"rise_elapsed": 0.0, "fall_elapsed": 1.8e-9},
])
def test_read_charge_fails(values):
    with pytest.raises(SecondError):
        second.read_charge(FAKE_SETUP, values, "z")


# disable waveform

WINDOW = 0.25
SAMPLES = 401
GRID = {"samples": SAMPLES, "window": WINDOW, "in_edge": "rise", "held": 0}


def ramp(time, start, end, low, high):
    if time <= start:
        return low
    if time >= end:
        return high
    return low + (high - low) * (time - start) / (end - start)


def waveform(input_cross_ns, released_ns, before, samples=SAMPLES):
    """Enable ramp crossing 50% and a hold current falling to a tenth at the given instants."""
    values = {"samples": samples, "first": WINDOW * 1e-9}
    for k in range(samples):
        time = WINDOW + k * second.SAMPLE_NS
        values[f"v{k}"] = ramp(time, input_cross_ns - 0.02515, input_cross_ns + 0.02515, 0.0, VDD)
        values[f"i{k}"] = ramp(time, released_ns - 0.036, released_ns + 0.004, before, 0.0)
    return values


def test_disable_delay_interpolates():
    delay = second.disable_delay(FAKE_SETUP, waveform(0.32515, 0.3765, -5e-5), GRID, "d")
    assert delay == pytest.approx(51.35, abs=1e-6)


def test_disable_delay_wrong_sign_fails():
    with pytest.raises(SecondError, match="driven to 0"):
        second.disable_delay(FAKE_SETUP, waveform(0.32515, 0.3765, 5e-5), GRID, "d")
    with pytest.raises(SecondError, match="driven to 1"):
        second.disable_delay(FAKE_SETUP, waveform(0.32515, 0.3765, -5e-5), {**GRID, "held": 1}, "d")


def test_disable_delay_without_release_fails():
    with pytest.raises(SecondError, match="never crosses"):
        second.disable_delay(FAKE_SETUP, waveform(0.32515, 0.9, -5e-5), GRID, "d")


def test_disable_delay_garbled_waveform_fails():
    values = waveform(0.32515, 0.3765, -5e-5)
    with pytest.raises(SecondError, match="samples"):
        second.disable_delay(FAKE_SETUP, {**values, "samples": SAMPLES - 1}, GRID, "d")
    with pytest.raises(SecondError, match="samples"):
        second.disable_delay(FAKE_SETUP, {**values, "first": 0.2e-9}, GRID, "d")
    missing = dict(values)
    del missing["i200"]
    with pytest.raises(SecondError, match="i200 is missing"):
        second.disable_delay(FAKE_SETUP, missing, GRID, "d")
    with pytest.raises(SecondError, match="v7"):
        second.disable_delay(FAKE_SETUP, {**values, "v7": "garbled"}, GRID, "d")


# checks with a stand-in pool

class FakePool:
    def __init__(self, answer):
        self.answer = answer
        self.labels = []

    def run(self, jobs):
        self.labels += [job.label for job in jobs]
        return [self.answer(job) for job in jobs]


def charge_answer(first, later):
    """First-method charges of a linear pin and second-method times, both in fF by edge."""
    def answer(job):
        if "second charge" in job.label:
            return {f"{edge}_elapsed": later[edge] * 1e-15 * VDD / 2 / second.DRIVE_A for edge in second.EDGES}
        values = {}
        for edge in second.EDGES:
            sign = 1 if edge == "rise" else -1
            for step in range(1, 11):
                values[f"{edge}_q{step}"] = -first[edge] * 1e-3 * sign * VDD * step / 10 * 1e-12
        return values
    return answer


AGREE = {"rise": 2.0079, "fall": 4.3782}


def test_check_charge_passes():
    pool = FakePool(charge_answer(AGREE, {"rise": 2.02, "fall": 4.35}))
    rows = second.check_charge(pool, "hd", "ebufn_1", CORNER, "Z", {"A": 1, "TE_B": 1})
    assert [row.first for row in rows] == pytest.approx([2.0079, 4.3782])
    assert [row.second for row in rows] == pytest.approx([2.02, 4.35])
    assert len(pool.labels) == 2


@pytest.mark.parametrize("first, later", [
    (AGREE, {"rise": 2 * 2.0079, "fall": 4.3782}),
    (AGREE, {"rise": 2.0079, "fall": 4.3782 / 2}),
    ({"rise": 4.3782, "fall": 2.0079}, AGREE),
    ({"rise": 2.0079, "fall": 2.1}, {"rise": 2.0079, "fall": 2.1}),
])
def test_check_charge_fails(first, later):
    with pytest.raises(SecondError):
        second.check_charge(FakePool(charge_answer(first, later)), "hd", "ebufn_1", CORNER, "Z", {"A": 1, "TE_B": 1})


def disable_answer(first, later):
    """First-method delays and second-method waveforms of ebufn_1, in ps by edge."""
    def answer(job):
        edge = "rise" if "/rise/" in job.label else "fall"
        before = -5e-5 if edge == "rise" else 2e-5
        if "second disable" not in job.label:
            return {"p0_delay": first[edge] * 1e-12, "p0_before": before}
        samples = sum(name.startswith("i") for name in job.expect)
        window = second.DISABLE_START_NS - second.DISABLE_LEAD_NS
        values = {"samples": samples, "first": window * 1e-9}
        for k in range(samples):
            time = window + k * second.SAMPLE_NS
            values[f"v{k}"] = ramp(time, 0.3, 0.4, 0.0, VDD)
            values[f"i{k}"] = ramp(time, 0.35 + later[edge] * 1e-3 - 0.036, 0.35 + later[edge] * 1e-3 + 0.004, before, 0.0)
        return values
    return answer


def test_check_disable_passes():
    pool = FakePool(disable_answer({"rise": 68.2, "fall": 16.7}, {"rise": 67.9, "fall": 16.6}))
    rows = second.check_disable(pool, "hd", "ebufn_1", CORNER, "fall", 0.1)
    assert len(rows) == 1
    assert rows[0].first == pytest.approx(16.7)
    assert rows[0].second == pytest.approx(16.6, abs=1e-6)


@pytest.mark.parametrize("first, later, edge", [
    ({"rise": 68.2, "fall": 16.7}, {"rise": 68.2, "fall": 33.4}, "fall"),
    ({"rise": 68.2, "fall": 16.7}, {"rise": 34.1, "fall": 16.7}, "rise"),
    ({"rise": 16.7, "fall": 68.2}, {"rise": 68.2, "fall": 16.7}, "fall"),
    ({"rise": 16.9, "fall": 16.7}, {"rise": 16.9, "fall": 16.7}, "fall"),
])
def test_check_disable_fails(first, later, edge):
    with pytest.raises(SecondError):
        second.check_disable(FakePool(disable_answer(first, later)), "hd", "ebufn_1", CORNER, edge, 0.1)
