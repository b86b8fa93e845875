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
FF = 1e-15
PS = 1e-12
NS = 1e-9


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
    pairs = (("/rise ", "/fall ", second.CHARGE_PCT, second.CHARGE_FLOOR, "fF"),
             ("/0 to Z/", "/1 to Z/", second.DISABLE_PCT, second.DISABLE_FLOOR, "ps"))
    swapped = 0
    for rise, fall, pct, floor, unit in pairs:
        for row in rows:
            if rise in row.figure:
                other = by_figure[row.figure.replace(rise, fall)]
                with pytest.raises(SecondError):
                    compare(row.figure, row.first, other.second, pct, floor, unit)
                swapped += 1
    assert swapped == 10


# comparison

def test_percentage_bound():
    assert compare("c", 10 * FF, 10.299 * FF, 3.0, 0.02 * FF, "fF").allowed == pytest.approx(0.3 * FF)
    compare("c", 10 * FF, 9.701 * FF, 3.0, 0.02 * FF, "fF")
    compare("c", 10 * FF, 10.3 * FF, 3.0, 0.02 * FF, "fF")
    with pytest.raises(SecondError):
        compare("c", 10 * FF, 10.301 * FF, 3.0, 0.02 * FF, "fF")
    with pytest.raises(SecondError):
        compare("c", 10 * FF, 9.699 * FF, 3.0, 0.02 * FF, "fF")


def test_absolute_bound():
    assert compare("d", 10 * PS, 10.49 * PS, 2.0, 0.5 * PS, "ps").allowed == 0.5 * PS
    compare("d", 10 * PS, 9.51 * PS, 2.0, 0.5 * PS, "ps")
    with pytest.raises(SecondError):
        compare("d", 10 * PS, 10.51 * PS, 2.0, 0.5 * PS, "ps")
    with pytest.raises(SecondError):
        compare("d", 10 * PS, 9.49 * PS, 2.0, 0.5 * PS, "ps")


def test_rows_and_messages_print_in_ps_and_ff():
    row = compare("Z rise", 2.0079 * FF, 2.02 * FF, second.CHARGE_PCT, second.CHARGE_FLOOR, "fF")
    assert row.text() == "Z rise: 2.008 and 2.02 fF, error +0.0121 within 0.0602 fF"
    with pytest.raises(SecondError, match=r"gives 33.4 ps against 16.7 ps"):
        compare("1 to Z", 16.7 * PS, 33.4 * PS, second.DISABLE_PCT, second.DISABLE_FLOOR, "ps")
    with pytest.raises(SecondError, match="unknown unit"):
        compare("1 to Z", 16.7 * PS, 16.7 * PS, second.DISABLE_PCT, second.DISABLE_FLOOR, "ns")


def test_swapped_edge_fails():
    with pytest.raises(SecondError):
        compare("Z rise against fall", 2.0079 * FF, 4.3527 * FF, second.CHARGE_PCT, second.CHARGE_FLOOR, "fF")
    with pytest.raises(SecondError):
        compare("0 to Z against 1 to Z", 68.2369 * PS, 16.6040 * PS, second.DISABLE_PCT, second.DISABLE_FLOOR, "ps")


def test_factor_of_two_fails():
    with pytest.raises(SecondError):
        compare("Z rise", 2.0079 * FF, 2 * 2.0079 * FF, second.CHARGE_PCT, second.CHARGE_FLOOR, "fF")
    with pytest.raises(SecondError):
        compare("1 to Z", 16.7446 * PS, 16.7446 / 2 * PS, second.DISABLE_PCT, second.DISABLE_FLOOR, "ps")


@pytest.mark.parametrize("value", [None, "", "2.0 fF", "nan", math.inf, True, [2.0]])
def test_missing_or_garbled_value_fails(value):
    with pytest.raises(SecondError):
        compare("c", 2 * FF, value, 3.0, 0.02 * FF, "fF")
    with pytest.raises(SecondError):
        compare("c", value, 2 * FF, 3.0, 0.02 * FF, "fF")


def test_negative_bound_fails():
    with pytest.raises(SecondError):
        compare("c", 2 * FF, 2 * FF, -3.0, 0.02 * FF, "fF")


@pytest.mark.parametrize("one, other", [(10.0, 10.7), (10.7, 10.0)])
def test_distinct_just_past(one, other):
    distinct("edges", one * FF, other * FF, 3.0, 0.02 * FF, "fF")


@pytest.mark.parametrize("one, other", [(10.0, 10.6), (10.6, 10.0), (0.1, 0.139), (0.139, 0.1)])
def test_distinct_just_inside_fails(one, other):
    with pytest.raises(SecondError):
        distinct("edges", one * FF, other * FF, 3.0, 0.02 * FF, "fF")


@pytest.mark.parametrize("one, other", [(0.1, 0.141), (0.141, 0.1)])
def test_distinct_on_the_floor(one, other):
    distinct("edges", one * FF, other * FF, 3.0, 0.02 * FF, "fF")


# charge read-back

def test_read_charge():
    values = {"rise_elapsed": 2e-15 * 0.9 / second.DRIVE, "fall_elapsed": 4e-15 * 0.9 / second.DRIVE}
    found = second.read_charge(FAKE_SETUP, values, "z")
    assert found["rise"] == pytest.approx(2e-15)
    assert found["fall"] == pytest.approx(4e-15)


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

WINDOW = 0.25 * NS
SAMPLES = 401
GRID = {"samples": SAMPLES, "window": WINDOW, "in_edge": "rise", "held": 0}


def ramp(time, start, end, low, high):
    if time <= start:
        return low
    if time >= end:
        return high
    return low + (high - low) * (time - start) / (end - start)


def waveform(input_cross, released, before, samples=SAMPLES):
    """Enable ramp crossing 50% and a hold current falling to a tenth at the given instants."""
    values = {"samples": samples, "first": WINDOW}
    for k in range(samples):
        time = WINDOW + k * second.SAMPLE
        values[f"v{k}"] = ramp(time, input_cross - 25.15 * PS, input_cross + 25.15 * PS, 0.0, VDD)
        values[f"i{k}"] = ramp(time, released - 36 * PS, released + 4 * PS, before, 0.0)
    return values


def test_disable_delay_interpolates():
    delay = second.disable_delay(FAKE_SETUP, waveform(325.15 * PS, 376.5 * PS, -5e-5), GRID, "d")
    assert delay == pytest.approx(51.35 * PS, abs=1e-18)


def test_disable_delay_wrong_sign_fails():
    with pytest.raises(SecondError, match="driven to 0"):
        second.disable_delay(FAKE_SETUP, waveform(325.15 * PS, 376.5 * PS, 5e-5), GRID, "d")
    with pytest.raises(SecondError, match="driven to 1"):
        second.disable_delay(FAKE_SETUP, waveform(325.15 * PS, 376.5 * PS, -5e-5), {**GRID, "held": 1}, "d")


def test_disable_delay_without_release_fails():
    with pytest.raises(SecondError, match="never crosses"):
        second.disable_delay(FAKE_SETUP, waveform(325.15 * PS, 900 * PS, -5e-5), GRID, "d")


def test_disable_delay_garbled_waveform_fails():
    values = waveform(325.15 * PS, 376.5 * PS, -5e-5)
    with pytest.raises(SecondError, match="samples"):
        second.disable_delay(FAKE_SETUP, {**values, "samples": SAMPLES - 1}, GRID, "d")
    with pytest.raises(SecondError, match="samples"):
        second.disable_delay(FAKE_SETUP, {**values, "first": 0.2 * NS}, GRID, "d")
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
            return {f"{edge}_elapsed": later[edge] * FF * VDD / 2 / second.DRIVE for edge in second.EDGES}
        values = {}
        for edge in second.EDGES:
            sign = 1 if edge == "rise" else -1
            for step in range(1, 11):
                values[f"{edge}_q{step}"] = -first[edge] * FF * sign * VDD * step / 10
        return values
    return answer


AGREE = {"rise": 2.0079, "fall": 4.3782}


def test_check_charge_passes():
    pool = FakePool(charge_answer(AGREE, {"rise": 2.02, "fall": 4.35}))
    rows = second.check_charge(pool, "hd", "ebufn_1", CORNER, "Z", {"A": 1, "TE_B": 1})
    assert [row.first for row in rows] == pytest.approx([2.0079 * FF, 4.3782 * FF])
    assert [row.second for row in rows] == pytest.approx([2.02 * FF, 4.35 * FF])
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
            return {"p1_delay": first[edge] * PS, "p1_before": before}
        samples = sum(name.startswith("i") for name in job.expect)
        window = second.DISABLE_START - second.DISABLE_LEAD
        values = {"samples": samples, "first": window}
        released = 350 * PS + later[edge] * PS
        for k in range(samples):
            time = window + k * second.SAMPLE
            values[f"v{k}"] = ramp(time, 300 * PS, 400 * PS, 0.0, VDD)
            values[f"i{k}"] = ramp(time, released - 36 * PS, released + 4 * PS, before, 0.0)
        return values
    return answer


def test_check_disable_passes():
    pool = FakePool(disable_answer({"rise": 68.2, "fall": 16.7}, {"rise": 67.9, "fall": 16.6}))
    rows = second.check_disable(pool, "hd", "ebufn_1", CORNER, "fall", 0.1 * NS)
    assert len(rows) == 1
    assert rows[0].first == pytest.approx(16.7 * PS)
    assert rows[0].second == pytest.approx(16.6 * PS, abs=1e-18)


@pytest.mark.parametrize("first, later, edge", [
    ({"rise": 68.2, "fall": 16.7}, {"rise": 68.2, "fall": 33.4}, "fall"),
    ({"rise": 68.2, "fall": 16.7}, {"rise": 34.1, "fall": 16.7}, "rise"),
    ({"rise": 16.7, "fall": 68.2}, {"rise": 68.2, "fall": 16.7}, "fall"),
    ({"rise": 16.9, "fall": 16.7}, {"rise": 16.9, "fall": 16.7}, "fall"),
])
def test_check_disable_fails(first, later, edge):
    with pytest.raises(SecondError):
        second.check_disable(FakePool(disable_answer(first, later)), "hd", "ebufn_1", CORNER, edge, 0.1 * NS)
