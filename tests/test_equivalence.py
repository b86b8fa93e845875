import io
import math

import pytest

from hover_bus import characterise, kit as kitmod, measure, tables
from hover_bus.checks import equivalence
from hover_bus.checks.equivalence import EquivalenceError
from hover_bus.pool import Pool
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


@pytest.mark.parametrize("target", [100e-12 * (1 - 1e-9), (100e-12 + 10e-15 * 1e3) * (1 + 1e-9)])
def test_no_bracket_is_an_error_never_a_value(target):
    with pytest.raises(EquivalenceError, match="no bracket"):
        equivalence.equivalent(linear(1e3), target, 10e-15, label="case")


def test_bracket_ends_are_found():
    assert equivalence.equivalent(linear(1e3), 100e-12, 10e-15) == 0.0
    assert equivalence.equivalent(linear(1e3), 110e-12, 10e-15) == pytest.approx(10e-15, rel=1e-12)


def test_delay_flat_at_the_target_gives_the_least_capacitance():
    def delay_of(values):
        return [100e-12 + 1e3 * max(value - 3e-15, 0.0) for value in values]
    assert equivalence.equivalent(delay_of, 100e-12, 10e-15) == 0.0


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


@pytest.mark.parametrize("bus, lumped, ratio_above_one", [
    (100e-12, 105.01e-12, True), (100e-12, 104.99e-12, False), (100e-12, 94.99e-12, True), (100e-12, 95.01e-12, False),
    (20e-12, 22.01e-12, True), (20e-12, 21.99e-12, False), (20e-12, 17.99e-12, True), (20e-12, 18.01e-12, False),
    (-20e-12, -17.99e-12, True), (-20e-12, -18.01e-12, False),
])
def test_compare_on_each_side_of_the_bound(bus, lumped, ratio_above_one):
    figure = equivalence.compare((bus, 50e-12), (lumped, 50e-12), BOUND)
    assert (figure["ratio"] > 1) == ratio_above_one
    assert (figure["error"] > 0) == (lumped > bus)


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


# threshold charge and check set

def z_result():
    result = synthetic("einvp_2")
    result["charges"] = {"Z": {"A=0": {"rise": {"threshold": 1.9e-15}, "fall": {"threshold": 5.5e-15}},
                               "A=1": {"rise": {"threshold": 5.1e-15}, "fall": {"threshold": 1.9e-15}}}}
    return result


def test_threshold_charge_per_state_and_edge():
    result = z_result()
    assert equivalence.threshold_charge(result, 0, "fall") == 5.5e-15
    assert equivalence.threshold_charge(result, 1, "rise") == 5.1e-15


@pytest.mark.parametrize("change", [
    lambda result: result["charges"]["Z"].pop("A=1"),
    lambda result: result["charges"]["Z"]["A=1"]["rise"].pop("threshold"),
    lambda result: result["charges"]["Z"]["A=1"]["rise"].update(threshold=-1e-15),
    lambda result: result["charges"]["Z"]["A=1"]["rise"].update(threshold="5.1e-15"),
    lambda result: result.pop("charges"),
])
def test_missing_or_garbled_threshold_charge_fails(change):
    result = z_result()
    change(result)
    with pytest.raises(EquivalenceError):
        equivalence.threshold_charge(result, 1, "rise")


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


# decks

def test_bus_deck_puts_disabled_drivers_on_z():
    setup = characterise.setup_for("hd", "einvp_2", "tt_025C_1v80")
    job = measure.bus_job(setup, equivalence.enable_arc(setup.cell), "fall", [(10e-12, 2e-15), (0.2e-9, 20e-15)], 1)
    lines = job.deck.splitlines()
    others = [line for line in lines if line.startswith("xoff")]
    assert others == [f"xoff{number} a_off enable_off vgnd vnb vpb vpwr z sky130_fd_sc_hd__einvp_2" for number in (1, 2, 3)]
    assert "xdut a te vgnd vnb vpb vpwr z sky130_fd_sc_hd__einvp_2" in lines
    # TE low disables einvp_2; A of the disabled drivers high; the enabled driver's A high for Z falling
    assert "vside_enable_off enable_off 0 0" in lines and "vside_off a_off 0 1.8" in lines and "vside a 0 1.8" in lines
    assert job.expect == tuple(f"p{k}_{name}" for k in (1, 2) for name in measure.ENABLE_VALUES)
    assert "bus of 4/A=1" in job.label


@pytest.mark.parametrize("a_off, count", [(2, 3), (-1, 3), (0, 0)])
def test_bad_bus_fails(a_off, count):
    setup = characterise.setup_for("hd", "ebufn_1", "tt_025C_1v80")
    with pytest.raises(measure.MeasureError):
        measure.bus_job(setup, equivalence.enable_arc(setup.cell), "rise", [(10e-12, 2e-15)], a_off, count)


def test_charge_deck_steps_with_its_ramp():
    setup = characterise.setup_for("hd", "ebufn_1", "tt_025C_1v80")
    fast = measure.charge_job(setup, "Z", {"A": 0, "TE_B": 1}, ramp=140e-12)
    slow = measure.charge_job(setup, "Z", {"A": 0, "TE_B": 1})
    assert "  tran 0.5p 0.6n 0 0.5p\n" in fast.deck and "  tran 5p 10.4n 0 5p\n" in slow.deck
    assert fast.label.endswith("/140 ps ramp") and slow.label.endswith("A=0 TE_B=1")


@pytest.mark.parametrize("ramp", [0.0, -1e-12, 1e-3])
def test_bad_charge_ramp_fails(ramp):
    setup = characterise.setup_for("hd", "ebufn_1", "tt_025C_1v80")
    with pytest.raises(measure.MeasureError):
        measure.charge_job(setup, "Z", {"A": 0, "TE_B": 1}, ramp=ramp)


# against ngspice

class Capacitor(measure.Setup):
    """A setup whose circuit is 3 fF from Z to ground, so its threshold charge is known by hand."""

    def common(self):
        return ".option itl1=500 itl2=200 itl4=100\ncz z 0 3f"


@pytest.mark.ngspice
@pytest.mark.parametrize("ramp", [30e-12, 140e-12, 10e-9])
def test_charge_of_a_capacitor_is_its_value(tmp_path, ramp):
    real = characterise.setup_for("hd", "ebufn_1", "tt_025C_1v80")
    setup = Capacitor(real.cell, real.corner, real.header, real.netlist)
    job = measure.charge_job(setup, "Z", {}, ramp=ramp)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=1, progress=io.StringIO())
    charges = measure.read_charge(setup, pool.run([job])[0], job.label)
    for edge in ("rise", "fall"):
        assert charges[edge].threshold == pytest.approx(3e-15, rel=2e-3), edge
        assert charges[edge].whole == pytest.approx(3e-15, rel=2e-3), edge


@pytest.mark.ngspice
def test_lumped_equivalent_gives_the_bus_delay(tmp_path):
    setup = characterise.setup_for("hd", "einvp_2", "tt_025C_1v80")
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    case = equivalence.Case("fall", 1, 10e-12, 2e-15)
    (bus,) = equivalence.bus_runs(pool, setup, [case]).values()
    found = equivalence.lumped_equivalent(pool, setup, case, bus[0], 8e-15)
    (lumped,) = equivalence.lumped_runs(pool, setup, "fall", [(case.slew, case.load + equivalence.COUNT * found)])
    assert lumped[0] == pytest.approx(bus[0], abs=0.05e-12)
    # the bus is slower than one driver alone and faster than with the 10 ns charge of design review R16
    assert 1.5e-15 < found < 3.1e-15
