import dataclasses
import io
import math
import re

import pytest

from bus_decks import DECKS, FF, NS, PS, SLEW, TT, UM, expected_decks, four_drivers, ladder, one_driver
from hover_bus import characterise
from hover_bus import measure
from hover_bus.bus import reference
from hover_bus.bus.reference import BusReferenceError
from hover_bus.pool import Pool


def bus_deck(case, edge="fall", hold="case", **options):
    return reference.full_bus_job(case, TT, edge, SLEW, hold, ladder(case), **options)


def printed(deck):
    """Names the echo lines print, the release deck's loop unrolled."""
    echoes = re.findall(r'^\s*echo "(\S+) = \$&\w+"$', deck, re.M)
    untils = re.search(r"^set untils = \( (.*) \)$", deck, re.M)
    if not untils:
        return echoes
    count = len(untils[1].split())
    return [name.replace("{$&k}", str(k)) for name in echoes if "{$&k}" in name for k in range(1, count + 1)] + \
        [name for name in echoes if "{$&k}" not in name]


# release charge against a made-up current

BURST = 2 * FF
TAIL = 1 * FF


def release_values(tail=TAIL, tau=1 * NS, burst=BURST, leak=0.0):
    """Printed values of a release run whose current is `leak` throughout, a burst of charge `burst` during
    the sequence and an exponential tail of charge `tail` and time constant `tau` after the A move."""
    values = {"leak": leak}
    for index, time in enumerate(reference.RELEASE_TIMES, 1):
        after = time - reference.MOVED
        values[f"q{index}"] = leak * (time - reference.DISABLE) + burst + tail * (1 - math.exp(-after / tau))
    return values


def charges(values_fc):
    """Printed values whose charges (fC) are given point by point, with no leakage."""
    return {**{f"q{index}": value * FF for index, value in enumerate(values_fc, 1)}, "leak": 0.0}


def test_release_charge_is_the_integral_of_the_current_until_it_stays_settled():
    # the charge reaches 1% of its end (3 fC) at 3.52 ns after the move, so the rule takes the point at 4 ns
    charge = reference.read_release(release_values())
    assert charge == pytest.approx(BURST + TAIL * (1 - math.exp(-4)), rel=1e-12)
    assert charge == pytest.approx(BURST + TAIL, rel=0.01)
    assert reference.read_release(release_values(tail=-TAIL, burst=-BURST)) == pytest.approx(-charge, rel=1e-12)


def test_release_charge_leaves_the_steady_current_out():
    plain = reference.read_release(release_values())
    assert reference.read_release(release_values(leak=2e-9)) == pytest.approx(plain, rel=1e-9)
    assert reference.read_release(release_values(leak=-2e-9)) == pytest.approx(plain, rel=1e-9)
    assert release_values(leak=2e-9)["q9"] - release_values()["q9"] > 0.5 * FF


def test_release_curve_is_in_time_after_the_move():
    curve = reference.release_curve(release_values())
    assert [time for time, _ in curve] == pytest.approx([2 ** power * NS for power in range(9)], rel=1e-9)
    assert curve[0][1] == pytest.approx(BURST + TAIL * (1 - math.exp(-1)), rel=1e-12)


def test_a_slow_tail_does_not_settle():
    with pytest.raises(BusReferenceError, match=r"has not settled 256 ns after the A move: .* fC, of which"):
        reference.read_release(release_values(tau=300 * NS), "hd/einvp_2/tt")


def test_settle_tolerance_just_either_side():
    assert reference.read_release(charges([10] * 8 + [10.099])) == pytest.approx(10 * FF)
    with pytest.raises(BusReferenceError, match="has not settled"):
        reference.read_release(charges([10] * 8 + [10.101]))
    assert reference.read_release(charges([10] * 8 + [9.901])) == pytest.approx(10 * FF)
    with pytest.raises(BusReferenceError, match="has not settled"):
        reference.read_release(charges([10] * 8 + [9.899]))


def test_settle_floor_just_either_side():
    assert reference.read_release(charges([0.001] * 8 + [0.0109])) == pytest.approx(0.001 * FF)
    with pytest.raises(BusReferenceError, match="has not settled"):
        reference.read_release(charges([0.001] * 8 + [0.0111]))


def test_a_charge_that_moves_again_late_has_not_settled():
    # flat for five doublings, then a current that grows, as a floating node that starts to leak
    with pytest.raises(BusReferenceError, match="has not settled"):
        reference.read_release(charges([10] * 7 + [10.05, 10.2]))
    assert reference.read_release(charges([10.5, 10.3, 10.2] + [10.0] * 6)) == pytest.approx(10.0 * FF)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("q5"), "printed no q5"),
    (lambda values: values.pop("leak"), "printed no leak"),
    (lambda values: values.update(q3=math.nan), "not a finite number"),
    (lambda values: values.update(leak=True), "not a finite number"),
    (lambda values: values.update(q9="2e-15"), "not a finite number"),
])
def test_a_missing_or_garbled_release_value_fails(change, message):
    values = release_values()
    change(values)
    with pytest.raises(BusReferenceError, match=message):
        reference.read_release(values, "release")


# release deck

def test_release_deck_runs_the_holders_sequence_against_a_held_z():
    job = reference.release_job("hd", "einvp_2", TT, "fall", 0, 1)
    deck = job.deck
    assert deck.startswith("* hover-bus release charge of sky130_fd_sc_hd__einvp_2 at tt_025C_1v80, Z held at 1.8 V")
    assert "vin te 0 pwl(0 1.8 0.2n 1.8 0.3n 0)\n" in deck
    assert "vside a 0 pwl(0 0 0.5n 0 0.6n 1.8)\n" in deck
    assert "vz z 0 1.8\n" in deck
    assert "meas tran m_charge integ i(vz) from=0.2n to=$until\n" in deck
    assert "set untils = ( 1.6n 2.6n 4.6n 8.6n 16.6n 32.6n 64.6n 128.6n 256.6n )\n" in deck
    assert "alter @vin[pwl] = [ 0 0 1n 0 ]\nalter @vside[pwl] = [ 0 1.8 1n 1.8 ]\nop\n" in deck
    assert printed(deck) == list(job.expect)
    assert not measure.FIELD.search(deck)


def test_release_deck_of_a_te_b_cell_holding_z_low():
    deck = reference.release_job("hd", "ebufn_1", "ss_125C_1v60", "rise", 0, 1).deck
    assert "vin te_b 0 pwl(0 0 0.2n 0 0.3n 1.6)\n" in deck
    assert "vside a 0 pwl(0 0 0.5n 0 0.6n 1.6)\n" in deck
    assert "vz z 0 0\n" in deck


def test_release_and_full_bus_decks_share_the_holders_sequence():
    release = reference.release_job("hd", "einvp_2", TT, "fall", 0, 1).deck
    bus = bus_deck(four_drivers()).deck
    enable = re.search(r"^vin te 0 (pwl\(.*\))$", release, re.M)[1]
    a_move = re.search(r"^vside a 0 (pwl\(.*\))$", release, re.M)[1]
    assert f"ven_d4 en_d4 0 {enable}\n" in bus
    assert f"va_d4 a_d4 0 {a_move}\n" in bus


@pytest.mark.parametrize("cell, edge, a_hold, a_after, message", [
    ("einvp_2", "fall", 1, 1, "with A at 1 the holder drives Z to 0"),
    ("ebufn_1", "fall", 0, 0, "with A at 0 the holder drives Z to 0"),
    ("ebufn_1", "rise", 0, 2, "A states must be 0 or 1"),
    ("ebufn_1", "down", 0, 1, "edge 'down' must be rise or fall"),
])
def test_release_deck_refuses_a_sequence_it_cannot_hold(cell, edge, a_hold, a_after, message):
    with pytest.raises(BusReferenceError, match=message):
        reference.release_job("hd", cell, TT, edge, a_hold, a_after)


# full-bus deck against the committed decks

@pytest.mark.parametrize("name", ["one_driver", "four_drivers"])
def test_deck_matches_the_committed_deck_line_by_line(name):
    committed = (DECKS / f"{name}.sp").read_text().splitlines()
    assert committed[0].startswith("* expected full-bus deck of tests/test_bus_reference.py, generated by")
    rendered = expected_decks()[name].splitlines()
    for number, (want, got) in enumerate(zip(committed[1:], rendered), 2):
        assert got == want, f"{name}.sp line {number}"
    assert len(rendered) == len(committed) - 1


def test_one_driver_is_held_by_an_ideal_switch_released_before_the_enable():
    deck = bus_deck(one_driver()).deck
    assert "held by an ideal switch" in deck.splitlines()[0]
    assert "shold w0 hold holding 0 swhold\n" in deck
    assert "vholding holding 0 pwl(0 1 1.5n 1 1.501n 0)\n" in deck
    assert "ven_d1 en_d1 0 pwl(0 1.8 1.6n 1.8 1.688554881n 0)\n" in deck
    assert "vpace1" in deck and "vpace2" not in deck


def test_one_driver_case_and_switch_runs_are_the_same_deck():
    case = one_driver()
    assert bus_deck(case, hold="case").deck == bus_deck(case, hold="switch").deck


def test_switch_hold_keeps_every_disabled_driver_at_its_case_a():
    case = four_drivers()
    deck = bus_deck(case, hold="switch").deck
    assert "held by an ideal switch" in deck.splitlines()[0]
    assert "va_d4 a_d4 0 1.8\nven_d4 en_d4 0 0\n" in deck
    assert "shold w0 hold holding 0 swhold\n" in deck
    assert "vhold hold 0 1.8\n" in deck
    held = bus_deck(case).deck
    assert "shold" not in held
    same = ("ven_d1 ", "meas tran m_r2_delay", "tran ")
    for start in same:
        line = next(line for line in deck.splitlines() if line.startswith(start))
        assert line in held.splitlines(), start


def test_the_enable_ramp_is_the_index_slew_over_the_slew_thresholds():
    deck = bus_deck(four_drivers(), "rise").deck
    ramp = re.search(r"^ven_d1 en_d1 0 pwl\(0 0 (\S+)n 0 (\S+)n 1.8\)$", deck, re.M)
    start, end = (float(value) * NS for value in ramp.groups())
    assert start == pytest.approx(reference.MOVED + four_drivers().settle)
    assert end - start == pytest.approx(SLEW / 0.6, rel=1e-8)
    assert "va_d1 a_d1 0 0\n" in deck
    assert "va_d4 a_d4 0 pwl(0 1.8 0.5n 1.8 0.6n 1.8)\n" in deck
    assert "meas tran m_r1_delay trig v(en_d1) val=0.9 rise=1 td=5.6n targ v(w15) val=0.9 rise=1 td=5.6n\n" in deck


def test_receivers_are_enabled_with_their_other_inputs_low():
    case = four_drivers()
    receivers = (dataclasses.replace(case.receivers[0], cell="einvp_2"),
                 dataclasses.replace(case.receivers[1], pin="TE_B"))
    deck = bus_deck(dataclasses.replace(case, receivers=receivers)).deck
    assert "xr1 w15 vpwr vgnd vnb vpb vpwr out_r1 sky130_fd_sc_hd__einvp_2\n" in deck
    assert "xr2 vgnd w30 vgnd vnb vpb vpwr out_r2 sky130_fd_sc_hd__ebufn_1\n" in deck


def test_deck_prints_what_it_expects_once_each():
    job = bus_deck(four_drivers())
    assert printed(job.deck) == list(job.expect)
    assert len(set(job.expect)) == len(job.expect) == 3 + 3 * 2 + 2 * 4
    assert not measure.FIELD.search(job.deck)


def test_breakpoint_trains_merge_where_they_overlap():
    lines = reference.pace_lines([(0.0, 1 * NS), (3 * NS, 4 * NS), (0.5 * NS, 2 * NS)], 4 * PS)
    assert lines == ["vpace1 pace1 0 pulse(0 1 0n 4p 4p 4p 16p 125)",
                     "vpace2 pace2 0 pulse(0 1 3n 4p 4p 4p 16p 63)"]
    short = bus_deck(dataclasses.replace(four_drivers(), settle=1 * NS)).deck
    assert "vpace1" in short and "vpace2" not in short


def test_settle_time_just_either_side_of_its_floor():
    case = four_drivers()
    bus_deck(dataclasses.replace(case, settle=1 * NS))
    with pytest.raises(BusReferenceError, match="settle time .* is shorter than 1e-09 s"):
        bus_deck(dataclasses.replace(case, settle=0.999 * NS))


def test_steps_reach_the_deck():
    deck = bus_deck(four_drivers(), step=2 * PS, coarse=20 * PS).deck
    assert "\ntran 2p " in deck and deck.count(" 0 20p\n") == 1
    assert "pulse(0 1 0.15n 2p 2p 2p 8p " in deck
    with pytest.raises(BusReferenceError, match="fine step"):
        bus_deck(four_drivers(), step=60 * PS)


def other_holder(case, holder):
    return dataclasses.replace(case, enable=dataclasses.replace(case.enable, holder=holder))


@pytest.mark.parametrize("change, options, message", [
    (lambda case: case, {"hold": "float"}, "hold 'float' must be one of case, switch"),
    (lambda case: case, {"edge": "up"}, "edge 'up' must be rise or fall"),
    (lambda case: case, {"slew": 0.0}, "enable slew 0.0 s must be positive"),
    (lambda case: case, {"slew": 2e-6}, "enable slew 2e-06 s must be positive and at most 1e-06 s"),
    (lambda case: case, {"corner": "ss_125C_1v60"}, "the case names no corner ss_125C_1v60"),
    (lambda case: other_holder(case, "left"), {}, "holder 'left' must be another driver"),
    (lambda case: other_holder(case, "nobody"), {}, "holder 'nobody' must be another driver"),
    (lambda case: dataclasses.replace(case, enable=dataclasses.replace(case.enable, driver="nobody")), {},
     "the enabling driver 'nobody' is not among the drivers"),
    (lambda case: dataclasses.replace(case, receivers=(dataclasses.replace(case.receivers[0], pin="Z"),)), {},
     "receiver middle names pin Z, not an input of ebufn_1"),
])
def test_full_bus_deck_refuses_a_case_it_cannot_run(change, options, message):
    case = four_drivers()
    arguments = {"corner": TT, "edge": "fall", "slew": SLEW, "hold": "case", **options}
    with pytest.raises(BusReferenceError, match=message):
        reference.full_bus_job(change(case), arguments["corner"], arguments["edge"], arguments["slew"],
                               arguments["hold"], ladder(case))


def test_a_pin_off_the_wire_fails():
    case = four_drivers()
    network = ladder(case)
    pins = {name: node for name, node in network.pins.items() if name != "third"}
    with pytest.raises(BusReferenceError, match="the wire has no node for third"):
        reference.full_bus_job(case, TT, "fall", SLEW, network=dataclasses.replace(network, pins=pins))


# full-bus results

def bus_values(case, **changes):
    values = {"start": 1.85, "drift": -0.4e-3, "fine_end": 10 * NS}
    for index in range(1, len(case.receivers) + 1):
        values.update({f"r{index}_delay": (130 + index) * PS, f"r{index}_transition": (140 + index) * PS,
                       f"r{index}_end": 5.9 * NS})
    for index in range(1, len(case.drivers) + 1):
        values.update({f"d{index}_transition": (150 + index) * PS, f"d{index}_end": 5.8 * NS})
    values.update(changes)
    return values


def test_full_bus_rows_name_receivers_and_drivers():
    case = four_drivers()
    rows = reference.read_full_bus(case, bus_values(case))
    assert [row["receiver"] for row in rows] == ["middle", "end"]
    assert rows[1]["delay"] == pytest.approx(132 * PS)
    assert rows[1]["transition"] == pytest.approx(142 * PS)
    assert rows[0]["drivers"] == pytest.approx({"left": 151 * PS, "second": 152 * PS, "third": 153 * PS,
                                                "right": 154 * PS})
    assert rows[0]["start"] == 1.85 and rows[0]["drift"] == -0.4e-3


def test_an_edge_past_the_fine_window_fails_just_past_it():
    case = four_drivers()
    reference.read_full_bus(case, bus_values(case, d3_end=10 * NS))
    with pytest.raises(BusReferenceError, match="the edge at third ends at 10 ns, after the fine step stops at 10 ns"):
        reference.read_full_bus(case, bus_values(case, d3_end=10.0001 * NS))


@pytest.mark.parametrize("changes, message", [
    ({"r2_delay": None}, "printed no r2_delay"),
    ({"drift": math.inf}, "drift is inf, not a finite number"),
    ({"r1_delay": -1 * PS}, "the delay at middle is"),
    ({"d2_transition": 0.0}, "the transition at second is 0.0 s"),
])
def test_a_missing_or_garbled_full_bus_value_fails(changes, message):
    case = four_drivers()
    values = bus_values(case, **changes)
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(BusReferenceError, match=message):
        reference.read_full_bus(case, values, "four_drivers")


# time-step check

def rows(delays, transitions=None, start=1.85):
    transitions = transitions or delays
    return [{"delay": delay, "transition": transition, "start": start} for delay, transition in zip(delays, transitions)]


def test_time_step_shifts_just_either_side_of_their_limits():
    base = rows([100 * PS, 200 * PS])
    judged = reference.judge_steps(base, rows([100.099 * PS, 200 * PS]), rows([100 * PS, 200 * PS], start=1.8504))
    assert judged["delay_passed"] and judged["start_passed"]
    assert judged["delay_shift"] == pytest.approx(0.099 * PS, rel=1e-6)
    assert judged["start_shift"] == pytest.approx(0.4e-3, rel=1e-6)
    judged = reference.judge_steps(base, rows([100 * PS, 200.101 * PS]), rows([100 * PS, 200 * PS], start=1.8506))
    assert not judged["delay_passed"] and not judged["start_passed"]


def test_time_step_shift_is_the_largest_over_receivers_in_either_order():
    base = rows([100 * PS, 200 * PS])
    for halved in (rows([100.02 * PS, 200.05 * PS]), rows([100.05 * PS, 200.02 * PS])):
        assert reference.judge_steps(base, halved, base)["delay_shift"] == pytest.approx(0.05 * PS, rel=1e-6)
    wide = reference.judge_steps(base, rows([100 * PS, 200 * PS], [100.3 * PS, 200 * PS]), base)
    assert wide["transition_shift"] == pytest.approx(0.3 * PS, rel=1e-6) and wide["delay_shift"] == 0


def test_time_step_runs_of_different_receivers_fail():
    with pytest.raises(BusReferenceError, match="different or no receiver rows"):
        reference.judge_steps(rows([1 * PS]), rows([1 * PS, 2 * PS]), rows([1 * PS]))
    with pytest.raises(BusReferenceError, match="different or no receiver rows"):
        reference.judge_steps([], [], [])


# one short bus in ngspice against a hand estimate

# threshold charge of the A pin of hd ebufn_1 at tt under a 1.33 ns ramp
RECEIVER_PIN = 1.83 * FF
ESTIMATE_TOLERANCE = 0.03


@pytest.mark.ngspice
def test_one_driver_delay_is_the_enable_arc_plus_the_wire(tmp_path):
    case = one_driver()
    network = ladder(case)
    setup = characterise.setup_for("hd", "ebufn_1", TT)
    arc = reference.enable_arc(setup.cell)
    load = network.total_capacitance + RECEIVER_PIN

    # Elmore delay to the far end, the pin's load at the end of the wire
    elmore = network.total_resistance * (network.total_capacitance / 2 + RECEIVER_PIN)
    assert network.total_capacitance == pytest.approx(50 * 0.0779 * FF, rel=1e-9)
    assert elmore == pytest.approx(0.169e-12, rel=0.01)

    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    edges = ("fall", "rise")
    jobs = [reference.full_bus_job(case, TT, edge, SLEW, network=network) for edge in edges]
    jobs += [measure.enable_job(setup, arc, edge, [(SLEW, load)]) for edge in edges]
    results = pool.run(jobs)
    bus = {edge: reference.read_full_bus(case, values)[0]["delay"] for edge, values in zip(edges, results)}
    estimate = {edge: values["p1_delay"] + elmore for edge, values in zip(edges, results[2:])}
    for edge in edges:
        assert bus[edge] == pytest.approx(estimate[edge], rel=ESTIMATE_TOLERANCE), edge

    # the bound is tight enough to tell the edges apart and to catch a factor of 2
    assert abs(estimate["rise"] / estimate["fall"] - 1) > 3 * ESTIMATE_TOLERANCE
    assert 20e-12 < bus["fall"] < 300e-12 and 20e-12 < bus["rise"] < 300e-12
