import io
import json
import math
import re
from pathlib import Path

import pytest

from hover_bus import characterise
from hover_bus import measure
from hover_bus.checks import z_static
from hover_bus.checks.z_static import ZStaticError
from hover_bus.pool import Pool

import charge_decks

CASES = Path(__file__).parent / "cases" / "z_static"
TT = "tt_025C_1v80"
A_HIGH = {"A": 1, "TE_B": 1}


@pytest.fixture(scope="module")
def ebufn_tt():
    return characterise.setup_for("hd", "ebufn_1", TT)


# doubling

def pairs(*thresholds):
    return [(2.5e-9 * 2 ** index, value * 1e-15) for index, value in enumerate(thresholds)]


def test_doubling_stops_just_under_one_percent():
    assert z_static.settle(pairs(2.0, 2.0198)) == 1
    assert z_static.settle(pairs(2.0, 1.9802)) == 1


def test_doubling_goes_on_just_over_one_percent():
    assert z_static.settle(pairs(2.0, 2.0202, 2.0202)) == 2
    assert z_static.settle(pairs(2.0, 1.9798, 1.9798)) == 2


def test_a_small_first_doubling_does_not_stop_a_growing_charge():
    # hd ebufn_1 at tt, A high, Z rising: 0.7% on the first doubling, 8% later
    assert z_static.settle(pairs(1.970, 1.983, 2.008, 2.055, 2.141, 2.285, 2.471, 2.501, 2.504)) == 8


def test_ramps_double_from_the_slowest_of_the_charge_table(ebufn_tt):
    ramps = z_static.doubling_ramps(ebufn_tt.header)
    assert len(ramps) == z_static.DOUBLINGS + 1 == 11
    assert ramps[0] == characterise.ramp_times(ebufn_tt.header)[-1] == pytest.approx(2.5e-9)
    assert ramps[-1] == pytest.approx(2.5e-9 * 1024)


def test_charge_still_moving_at_the_last_doubling_fails(ebufn_tt):
    runs = [z_static.Run(ramp, tuple(threshold * step for step in measure.curve_steps(ebufn_tt, "rise")), {})
            for ramp, threshold in pairs(2.0, 2.1, 2.2, 2.2, 2.2222)]
    label = "hd/ebufn_1/tt_025C_1v80/Z/quasi-static/A=1 TE_B=1/other rail"
    with pytest.raises(ZStaticError) as caught:
        z_static.quasi_static(ebufn_tt, "rise", runs, (0.0,) * (z_static.SWEEP_STEPS + 1), label)
    text = str(caught.value)
    assert "\n" not in text
    assert text.startswith(f"{label} rise: ")
    assert "1.01% after 4 doublings (2.2 fF at 20 ns, 2.222 fF at 40 ns)" in text
    with pytest.raises(ZStaticError, match="1 ramp cannot"):
        z_static.settle(pairs(2.0))


# leakage

# delivered current 2 pA at 0 V falling straight to -2 pA at the supply, so on a 100 ns ramp the charge that
# it carries to half swing is 100 ns * (2 pA * u - 2 pA * u^2) at u = 0.5 rising, and minus that falling
SWEEP = tuple(2e-12 - 4e-12 * index / z_static.SWEEP_STEPS for index in range(z_static.SWEEP_STEPS + 1))
RAMP = 100e-9


def test_leakage_of_a_made_up_sweep(ebufn_tt):
    rise = z_static.leakage(ebufn_tt, "rise", RAMP, SWEEP)
    fall = z_static.leakage(ebufn_tt, "fall", RAMP, SWEEP)
    assert len(rise) == len(fall) == measure.CURVE_STEPS
    assert rise[4] == pytest.approx(5e-20)
    assert fall[4] == pytest.approx(-5e-20)
    assert rise[0] == pytest.approx(RAMP * (2e-12 * 0.1 - 2e-12 * 0.01))
    assert rise[-1] == pytest.approx(0.0, abs=1e-30)


def test_leakage_is_taken_off_every_point_of_the_curve(ebufn_tt):
    found = {}
    for edge in ("rise", "fall"):
        steps = measure.curve_steps(ebufn_tt, edge)
        runs = []
        for ramp, node in ((RAMP / 2, 0.5), (RAMP, 0.6)):
            carried = z_static.leakage(ebufn_tt, edge, ramp, SWEEP)
            runs.append(z_static.Run(ramp, tuple(3e-15 * step + leak for step, leak in zip(steps, carried)), {"n": node}))
        found[edge] = z_static.quasi_static(ebufn_tt, edge, runs, SWEEP, "made up")
        assert found[edge].ramp == RAMP and found[edge].nodes == {"n": 0.6}
        assert [charge for _, charge in found[edge].charge.curve] == pytest.approx([3e-15 * step for step in steps])
        assert found[edge].charge.threshold == pytest.approx(3e-15)
        assert found[edge].charge.whole == pytest.approx(3e-15)
        record = z_static._start_record(ebufn_tt, edge, found[edge])

        # 5e-20 C over 0.9 V, the same sign on both edges because the falling step is negative too
        assert record["leakage"] == pytest.approx(5e-20 / 0.9)


def test_sweep_that_is_short_or_off_its_levels_fails(ebufn_tt):
    values = {"points": 101.0}
    for index in range(101):
        values[f"v{index}"] = 1.8 * index / 100
        values[f"i{index}"] = -SWEEP[index]
    assert z_static.read_sweep(ebufn_tt, values, "sweep") == pytest.approx(SWEEP)
    with pytest.raises(ZStaticError, match="100 points, not 101"):
        z_static.read_sweep(ebufn_tt, {**values, "points": 100.0}, "sweep")
    with pytest.raises(ZStaticError, match="point 50 is at 0.91 V, not 0.9 V"):
        z_static.read_sweep(ebufn_tt, {**values, "v50": 0.91}, "sweep")
    with pytest.raises(ZStaticError, match="needs 101"):
        z_static.leakage(ebufn_tt, "rise", RAMP, SWEEP[:-1])


# reading the decks

def static_values(nodes, ramps, charge=3e-15, vdd=1.8):
    values = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        for number in range(1, len(ramps) + 1):
            for index in range(1, len(nodes) + 1):
                values[f"{edge}_r{number}_node{index}"] = 0.1 * index
            for tenth in range(1, measure.CURVE_STEPS + 1):
                values[f"{edge}_r{number}_q{tenth}"] = -sign * charge * vdd * tenth / measure.CURVE_STEPS
    return values


@pytest.mark.parametrize("change", [
    lambda values: values.pop("fall_r2_q5"),
    lambda values: values.pop("rise_r1_node2"),
    lambda values: values.update(rise_r2_q3=math.nan),
    lambda values: values.update(fall_r1_node1="0.4x"),
])
def test_missing_or_garbled_value_fails(change):
    nodes, ramps = ("a", "b"), (1e-9, 2e-9)
    values = static_values(nodes, ramps)
    runs = z_static.read_static(values, nodes, ramps, "deck")
    assert runs["rise"][1].charges[4] == pytest.approx(3e-15 * 0.9)
    assert runs["fall"][0].nodes == {"a": pytest.approx(0.1), "b": pytest.approx(0.2)}
    change(values)
    with pytest.raises(ZStaticError, match="deck: .* is missing or not a number"):
        z_static.read_static(values, nodes, ramps, "deck")


def test_sweep_value_missing_fails(ebufn_tt):
    with pytest.raises(ZStaticError, match="points is missing"):
        z_static.read_sweep(ebufn_tt, {}, "sweep")


# starts

def test_spread_is_largest_minus_least_in_any_order():
    assert z_static.spread([2e-15, 3e-15, 2.5e-15]) == pytest.approx(1e-15)
    assert z_static.spread([3e-15, 2.5e-15, 2e-15]) == pytest.approx(1e-15)
    assert z_static.spread([2.5e-15, 2e-15, 3e-15]) == pytest.approx(1e-15)


@pytest.mark.parametrize("values", [[], [2e-15, None, 3e-15], [2e-15, math.nan]])
def test_spread_without_every_start_fails(values):
    with pytest.raises(ZStaticError):
        z_static.spread(values, "row")


def test_stack_nodes_of_a_made_up_netlist():
    assert z_static.stack_nodes(CASES / "stack.spice", "made_up_einv") == ("lower", "upper")
    with pytest.raises(ZStaticError, match="no device of made_up_buffer joins Z to an internal node"):
        z_static.stack_nodes(CASES / "stack.spice", "made_up_buffer")


def test_stack_nodes_of_the_extracted_cells(ebufn_tt):
    assert z_static.stack_nodes(ebufn_tt.netlist, ebufn_tt.cell.name) == ("a_383_297", "a_531_47")
    einvp = characterise.setup_for("hd", "einvp_2", TT)
    assert z_static.stack_nodes(einvp.netlist, einvp.cell.name) == ("a_204_47", "a_215_309")


# decks

def test_long_ramps_step_at_a_four_hundredth_on_the_1_2_5_series():
    assert measure.charge_step(20e-9) == 50e-12
    assert measure.charge_step(160e-9) == 0.2e-9
    assert measure.charge_step(640e-9) == 1e-9
    assert measure.charge_step(2.56e-6) == 5e-9
    assert measure.charge_step(10e-9) == 5e-12
    assert measure.stop_time(640.4e-9, 1e-9) == "641n"
    assert measure.stop_time(2560.4e-9, 5e-9) == "2565n"
    assert measure.stop_time(10.4e-9, 5e-12) == "10.4n"


def printed(deck, ramps, nodes):
    """Names the echo lines print, with the deck's loops unrolled."""
    probes = re.findall(r'^ +echo "\{\$edge\}_r\{\$&k\}_(node\d+) = ', deck, re.M)
    tenths = int(re.search(r"^ +while tenth <= (\d+)$", deck, re.M)[1])
    assert len(probes) == len(nodes)
    return [f"{edge}_r{number}_{name}" for edge in re.search(r"^foreach edge (.+)$", deck, re.M)[1].split()
            for number in range(1, len(ramps) + 1)
            for name in probes + [f"q{tenth}" for tenth in range(1, tenths + 1)]]


def test_deck_from_the_other_rail(ebufn_tt):
    nodes = ("a_383_297", "a_531_47")
    ramps = (2.5e-9, 640e-9)
    job = z_static.static_job(ebufn_tt, A_HIGH, "other_rail", nodes, ramps)
    deck = job.deck
    assert deck.startswith("* hover-bus quasi-static charge of sky130_fd_sc_hd__ebufn_1 pin Z at tt_025C_1v80 "
                           "from Z at its other rail\n")
    assert job.label == "hd/ebufn_1/tt_025C_1v80/Z/quasi-static/A=1 TE_B=1/other rail"
    lines = deck.splitlines()
    for line in (z_static.TOLERANCES, "vside_a a 0 1.8", "vside_te_b te_b 0 1.8",
                 "vin z 0 pwl(0 1.8 0.09n 1.8 0.1n 0 0.2n 0 2.7n 1.8)",
                 "set firsts = ( 0 1.8 )", "set lasts = ( 1.8 0 )", "set ends = ( 2.7n 640.2n )",
                 "set steps = ( 5p 1000p )", "set stops = ( 2.9n 641n )",
                 "    alter @vin[pwl] = [ 0 $lasts[$&e] 0.09n $lasts[$&e] 0.1n $firsts[$&e] 0.2n $firsts[$&e] "
                 "$ends[$&k] $lasts[$&e] ]",
                 "    meas tran m_node1 find v(xdut.a_383_297) at=0.2n",
                 "    meas tran m_node2 find v(xdut.a_531_47) at=0.2n",
                 "      meas tran m_charge integ i(vin) from=0.2n to=$untils[$&u]"):
        assert line in lines, line
    untils = re.search(r"^set untils = \( (.*) \)$", deck, re.M)[1].split()
    assert untils[:2] == ["0.45n", "0.7n"] and untils[9] == "2.7n"
    assert untils[10:12] == ["64.2n", "128.2n"] and untils[-1] == "640.2n"
    assert not any(line.startswith(".ic") for line in lines)
    assert printed(deck, ramps, nodes) == list(job.expect)
    assert not measure.FIELD.search(deck)


def test_deck_from_zero_holds_every_stack_node_at_time_zero(ebufn_tt):
    nodes = ("a_383_297", "a_531_47")
    zero = z_static.static_job(ebufn_tt, A_HIGH, "zero", nodes, (2.5e-9,)).deck.splitlines()
    stated = z_static.static_job(ebufn_tt, A_HIGH, z_static.STATED, nodes, (2.5e-9,)).deck.splitlines()
    assert ".ic v(xdut.a_383_297)=0 v(xdut.a_531_47)=0" in zero
    assert "vin z 0 pwl(0 0 0.2n 0 2.7n 1.8)" in zero and "vin z 0 pwl(0 0 0.2n 0 2.7n 1.8)" in stated
    kept = lambda lines: [line for line in lines if line.strip() and not line.startswith((".ic", "* hover-bus"))]
    assert kept(zero) == kept(stated)


def test_sweep_deck(ebufn_tt):
    job = z_static.sweep_job(ebufn_tt, A_HIGH)
    assert "dc vin 0 1.8 0.018" in job.deck.splitlines()
    assert job.expect[:3] == ("points", "i0", "v0") and job.expect[-1] == "v100" and len(job.expect) == 203


@pytest.mark.parametrize("start, ramps", [("best", (1e-9,)), ("zero", ()), ("zero", (0.0,)), ("zero", (1e-3,))])
def test_bad_start_or_ramp_fails(ebufn_tt, start, ramps):
    with pytest.raises(ZStaticError):
        z_static.static_job(ebufn_tt, A_HIGH, start, ("a_383_297",), ramps)


def test_charge_decks_of_the_runs_before_input_pins_are_unchanged():
    committed = charge_decks.read_digests()
    rendered = charge_decks.digests()
    assert len(committed) == 54
    for name, digest in committed.items():
        assert rendered.get(name) == digest, name
    assert set(rendered) == set(committed)


@pytest.mark.parametrize("name", ["ebufn_1_a_static", "ebufn_1_a_sweep"])
def test_input_pin_deck_matches_the_committed_deck_line_by_line(name):
    committed = (CASES / f"{name}.sp").read_text().splitlines()
    assert committed[0].startswith("* expected input-pin deck of tests/test_z_static.py, generated by")
    rendered = charge_decks.input_decks()[name].splitlines()
    for number, (want, got) in enumerate(zip(committed[1:], rendered), 2):
        assert got == want, f"{name}.sp line {number}"
    assert len(rendered) == len(committed) - 1


def test_input_pin_deck_drives_the_pin_and_loads_z(ebufn_tt):
    static, sweep = z_static.stated_jobs(ebufn_tt, "TE_B", {"A": 1}, load=measure.FIRST_LOAD)
    assert static.label == "hd/ebufn_1/tt_025C_1v80/TE_B/quasi-static/A=1/op"
    assert sweep.label == "hd/ebufn_1/tt_025C_1v80/TE_B/DC sweep/A=1"
    for job in (static, sweep):
        lines = job.deck.splitlines()
        assert "vside_a a 0 1.8" in lines and "cload z 0 5e-16" in lines
        assert not any(line.startswith(("vside_te_b", "vin z")) for line in lines)
    assert "vin te_b 0 pwl(0 0 0.2n 0 2.7n 1.8)" in static.deck.splitlines()
    assert "let volts = v(te_b)" in sweep.deck.splitlines()
    assert not any("_node" in name for name in static.expect)


@pytest.mark.parametrize("pin, start, load, message", [
    ("A", "other_rail", 0.5e-15, "an input pin starts from the operating point alone"),
    ("A", "zero", 0.5e-15, "an input pin starts from the operating point alone"),
    ("B", z_static.STATED, 0.5e-15, "has no pin 'B'"),
    ("Z", z_static.STATED, 0.5e-15, "Z is the driven pin and takes no load"),
    ("A", z_static.STATED, 0.0, "load 0.0 F must be positive"),
    ("A", z_static.STATED, math.inf, "load inf F must be positive"),
])
def test_input_pin_deck_refuses_what_it_cannot_run(ebufn_tt, pin, start, load, message):
    with pytest.raises(ZStaticError, match=message):
        z_static.static_job(ebufn_tt, {"TE_B": 0}, start, (), (2.5e-9,), pin, load)
    if start == z_static.STATED:
        with pytest.raises(ZStaticError, match=message):
            z_static.sweep_job(ebufn_tt, {"TE_B": 0}, pin, load)


def test_command_refuses_a_kit_that_is_not_on_the_machine(capsys, tmp_path):
    assert z_static.main(["--kit", "nokit", "--json", str(tmp_path / "z.json")]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("hover-bus: ") and "nokit" in error[0]
    assert not (tmp_path / "z.json").exists()


# against ngspice

class Capacitor(measure.Setup):
    """A setup whose Z is 3 fF to ground, with a resistor beside it when `ohms` is given."""

    ohms = None

    def common(self):
        resistor = f"\nrz z 0 {measure.spice(self.ohms)}" if self.ohms else ""
        return ".option itl1=500 itl2=200 itl4=100\ncz z 0 3f" + resistor


class Leaky(Capacitor):
    ohms = 1e9


class InputCapacitor(measure.Setup):
    """A setup whose A is 3 fF to ground, Z held near ground by a resistor beside its load."""

    def common(self):
        return ".option itl1=500 itl2=200 itl4=100\nca a 0 3f\nrz z 0 1g"


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", [Capacitor, Leaky])
def test_quasi_static_charge_of_a_capacitor_is_its_value(tmp_path, kind):
    real = characterise.setup_for("hd", "ebufn_1", TT)
    setup = kind(real.cell, real.corner, real.header, real.netlist)
    ramp = 640e-9
    static = z_static.static_job(setup, {}, z_static.STATED, (), (ramp,))
    sweep = z_static.sweep_job(setup, {})
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    static_values, sweep_values = pool.run([static, sweep])
    currents = z_static.read_sweep(setup, sweep_values, sweep.label)
    runs = z_static.read_static(static_values, (), (ramp,), static.label)
    for edge in ("rise", "fall"):
        (run,) = runs[edge]
        charge, carried = z_static.leakage_free(setup, edge, run, currents, static.label)
        assert charge.threshold == pytest.approx(3e-15, rel=2e-3), edge
        assert charge.whole == pytest.approx(3e-15, rel=2e-3), edge
        if kind is Capacitor:
            assert currents == pytest.approx([0.0] * len(currents), abs=1e-18)
            assert carried == pytest.approx([0.0] * len(carried), abs=1e-21)
        else:
            # 1.8 V over 1 Gohm: 1.8 nA at the supply, 0.125 and 0.375 of 640 ns * 1.8 nA to half swing
            assert currents[-1] == pytest.approx(1.8e-9, rel=1e-4)
            assert carried[4] == pytest.approx(640e-9 * 1.8e-9 * (0.125 if edge == "rise" else 0.375), rel=1e-3)


@pytest.mark.ngspice
def test_quasi_static_charge_of_an_input_capacitor_is_its_value(tmp_path):
    real = characterise.setup_for("hd", "ebufn_1", TT)
    setup = InputCapacitor(real.cell, real.corner, real.header, real.netlist)
    ramp = 640e-9
    static = z_static.static_job(setup, {}, z_static.STATED, (), (ramp,), "A", measure.FIRST_LOAD)
    sweep = z_static.sweep_job(setup, {}, "A", measure.FIRST_LOAD)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    static_values, sweep_values = pool.run([static, sweep])
    currents = z_static.read_sweep(setup, sweep_values, sweep.label)
    assert currents == pytest.approx([0.0] * len(currents), abs=1e-18)
    runs = z_static.read_static(static_values, (), (ramp,), static.label)
    for edge in ("rise", "fall"):
        (run,) = runs[edge]
        charge, _ = z_static.leakage_free(setup, edge, run, currents, static.label)
        assert charge.threshold == pytest.approx(3e-15, rel=2e-3), edge
        assert charge.whole == pytest.approx(3e-15, rel=2e-3), edge
