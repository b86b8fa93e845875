import dataclasses
import io
import re

import pytest

from hover_bus import cells as cellmod
from hover_bus import characterise
from hover_bus import measure
from hover_bus.checks import enable_start, second
from hover_bus.measure import MeasureError
from hover_bus.pool import Pool

TT = "tt_025C_1v80"
SS = "ss_125C_1v60"
SLEW = 0.05313292845913058e-9


@pytest.fixture(scope="module")
def ebufn_tt():
    return characterise.setup_for("hd", "ebufn_1", TT)


@pytest.fixture(scope="module")
def einvp_ss():
    return characterise.setup_for("hd", "einvp_2", SS)


def arc(setup, timing_type):
    return next(arc for arc in cellmod.arcs(setup.cell) if arc.timing_type == timing_type)


# names a deck prints

def lists(deck):
    return {name: values.split() for name, values in re.findall(r"^set (\w+) = \( (.*) \)$", deck, re.M)}


def printed(deck):
    """Names the echo lines print, with the loops of the deck unrolled."""
    found = lists(deck)
    echoes = re.findall(r'^\s*echo "(\S+) = \$&\w+"$', deck, re.M)
    loop = re.search(r"^while k <= \$#(\w+)$", deck, re.M)
    if loop:
        return [line.replace("{$&k}", str(k)) for k in range(1, len(found[loop[1]]) + 1) for line in echoes]
    edges = re.search(r"^foreach edge (.+)$", deck, re.M)[1].split()
    steps = range(1, len(found["untils"]) + 1) if "untils" in found else [None]
    return [line.replace("{$edge}", edge).replace("{$&step}", str(step)) for edge in edges for step in steps
            for line in echoes]


def jobs(ebufn_tt, einvp_ss):
    enable = arc(einvp_ss, "three_state_enable")
    points = [(SLEW, 0.5e-15), (SLEW, 5.9135201909172605e-15), (1.5e-9, 69.9e-15)]
    return {
        "arc": measure.table_job(ebufn_tt, arc(ebufn_tt, "combinational"), "rise", points),
        "hold": measure.table_job(einvp_ss, enable, "fall", points),
        "pull": measure.enable_job(einvp_ss, enable, "rise", points[:2], enable_start.PULL),
        "sequence": measure.enable_job(einvp_ss, enable, "fall", points[:1], enable_start.EINVP_2_SS_FALL),
        "disable": measure.disable_job(ebufn_tt, arc(ebufn_tt, "three_state_disable"), "fall", [0.01e-9, 0.1e-9]),
        "charge": measure.charge_job(einvp_ss, "TE", {"A": 1}, measure.FIRST_LOAD),
        "charge of Z": measure.charge_job(einvp_ss, "Z", {"A": 0, "TE": 0}),
        "second charge": second.charge_job(einvp_ss, "TE", {"A": 1}, measure.FIRST_LOAD),
    }


# rendering

def test_every_deck_is_filled_and_prints_what_is_expected(ebufn_tt, einvp_ss):
    for kind, job in jobs(ebufn_tt, einvp_ss).items():
        assert not measure.FIELD.search(job.deck), kind
        assert job.deck.startswith("* hover-bus "), kind
        assert ".option itl1=500 itl2=200 itl4=100\n" in job.deck, kind
        assert printed(job.deck) == list(job.expect), kind
        assert len(set(job.expect)) == len(job.expect), kind


def test_points_run_in_a_loop(ebufn_tt, einvp_ss):
    made = jobs(ebufn_tt, einvp_ss)
    deck = made["arc"].deck
    assert lists(deck) == {
        "ramps": ["0.0885549n", "0.0885549n", "2.5n"],
        "loads": ["5e-16", "5.91352e-15", "6.99e-14"],
        "stops": ["3.4n", "4.0n", "14.1n"],
    }
    assert deck.count("\ntran 5p") == 0
    assert "  tran 5p $stops[$&k] 0 5p\n" in deck
    assert "  alter @vin[pulse] = [ 0 1.8 0.2n $ramps[$&k] $ramps[$&k] 1 2 ]\n" in deck
    assert made["arc"].expect[:2] == ("p1_delay", "p1_transition")
    assert lists(made["disable"].deck) == {"ramps": ["0.0166667n", "0.166667n"], "stops": ["3.3n", "3.4n"]}
    assert lists(made["pull"].deck)["ramp_ends"] == ["0.288555n", "0.288555n"]


def test_one_enable_deck_for_three_starts(ebufn_tt, einvp_ss):
    made = jobs(ebufn_tt, einvp_ss)
    decks = [made[kind].deck for kind in ("hold", "pull", "sequence")]
    loops = [deck[deck.index(".control"):] for deck in decks]
    assert "vholding holding 0 pwl(0 1 0.1n 1 0.101n 0)\n" in decks[0]
    assert "vholding holding 0 pwl(0 0 0.0005n 0 0.0015n 1 0.1n 1 0.101n 0)\n" in decks[1]
    assert "bpull z 0 i=v(pulling)*(v(z)-(1.6))\n" in decks[2]
    assert "alter @vin[pulse] = [ 0 1.6 0.2n $ramps[$&k] $ramps[$&k] 1 2 ]" in loops[0]
    assert "alter @vin[pwl] = [ 0 1.6 1.9583333n 1.6 2.0416667n 0 4.3887723n 0 $ramp_ends[$&k] 1.6 ]" in loops[2]
    for loop in loops:
        assert "while k <= $#loads\n" in loop
        assert loop.count("meas tran") == 5


def test_delay_lines_count_edges_from_their_start(einvp_ss):
    lines = measure.delay_lines(einvp_ss, "TE", "rise", "rise", 3.96e-9)
    assert lines[0] == "meas tran m_delay trig v(te) val=0.8 rise=1 td=3.96n targ v(z) val=0.8 rise=1 td=3.96n"
    assert lines[1] == "meas tran m_first when v(z)=0.32 rise=1 td=3.96n"
    assert lines[2] == "meas tran m_last when v(z)=1.28 rise=1 td=3.96n"
    assert lines[3] == "let m_transition = (m_last - m_first) / 1"
    falling = measure.delay_lines(einvp_ss, "TE", "rise", "fall", 0.0)
    assert falling[0] == "meas tran m_delay trig v(te) val=0.8 rise=1 td=0n targ v(z) val=0.8 fall=1 td=0n"
    assert falling[1] == "meas tran m_first when v(z)=1.28 fall=1 td=0n"


@pytest.fixture
def made_up(einvp_ss):
    """einvp_2 at ss under a header whose derate, thresholds and slew thresholds differ by edge."""
    header = dataclasses.replace(einvp_ss.header, derate=0.75, delay_threshold={"rise": 50.0, "fall": 45.0},
                                 slew_lower={"rise": 20.0, "fall": 30.0}, slew_upper={"rise": 80.0, "fall": 70.0})
    return dataclasses.replace(einvp_ss, header=header)


def test_ramp_takes_the_derate_and_the_input_edge_thresholds(made_up):
    assert made_up.header.full_swing(1e-9, "rise") == pytest.approx(1.25e-9)
    assert made_up.header.full_swing(1e-9, "fall") == pytest.approx(1.875e-9)
    combinational = arc(made_up, "combinational")
    assert lists(measure.table_job(made_up, combinational, "fall", [(0.4e-9, 1e-15)]).deck)["ramps"] == ["0.5n"]
    assert lists(measure.table_job(made_up, combinational, "rise", [(0.4e-9, 1e-15)]).deck)["ramps"] == ["0.75n"]
    disable = measure.disable_job(made_up, arc(made_up, "three_state_disable"), "rise", [0.4e-9])
    assert lists(disable.deck)["ramps"] == ["0.75n"]
    assert "  meas tran m_input when v(te)=0.72 fall=1\n" in disable.deck


@pytest.mark.parametrize("kind, out_edge, lines", [
    ("combinational", "fall", ["meas tran m_delay trig v(a) val=0.8 rise=1 td=0n targ v(z) val=0.72 fall=1 td=0n",
                               "meas tran m_first when v(z)=1.12 fall=1 td=0n",
                               "meas tran m_last when v(z)=0.48 fall=1 td=0n"]),
    ("combinational", "rise", ["meas tran m_delay trig v(a) val=0.72 fall=1 td=0n targ v(z) val=0.8 rise=1 td=0n",
                               "meas tran m_first when v(z)=0.32 rise=1 td=0n",
                               "meas tran m_last when v(z)=1.28 rise=1 td=0n"]),
    ("three_state_enable", "fall", ["meas tran m_delay trig v(te) val=0.8 rise=1 td=0n targ v(z) val=0.72 fall=1 td=0n",
                                    "meas tran m_first when v(z)=1.12 fall=1 td=0n"]),
])
def test_meas_lines_take_each_edge_own_thresholds(made_up, kind, out_edge, lines):
    deck = measure.table_job(made_up, arc(made_up, kind), out_edge, [(0.4e-9, 1e-15)]).deck
    for line in [*lines, "let m_transition = (m_last - m_first) / 0.75"]:
        assert f"  {line}\n" in deck


def test_stop_time_rounds_up_to_a_tenth_of_a_nanosecond():
    assert measure.stop_time(3.4e-9) == "3.4n"
    assert measure.stop_time(3.40001e-9) == "3.5n"
    assert measure.stop_time(3.3485549e-9) == "3.4n"


@pytest.mark.parametrize("points", [
    [(SLEW, 1e-15), (0.0, 1e-15)],
    [(SLEW, 1e-15), (-SLEW, 1e-15)],
    [(SLEW, 1e-15), (SLEW, 0.0)],
    [(SLEW, 1e-15), (SLEW, -1e-15)],
])
def test_non_positive_point_fails(ebufn_tt, points):
    for timing_type in ("combinational", "three_state_enable"):
        with pytest.raises(MeasureError, match="point 2 has slew"):
            measure.table_job(ebufn_tt, arc(ebufn_tt, timing_type), "rise", points)


@pytest.mark.parametrize("slews", [[0.1e-9, 0.0], [0.1e-9, -0.1e-9]])
def test_non_positive_disable_slew_fails(ebufn_tt, slews):
    with pytest.raises(MeasureError, match="point 2 has slew"):
        measure.disable_job(ebufn_tt, arc(ebufn_tt, "three_state_disable"), "rise", slews)


@pytest.mark.parametrize("points, message", [
    ([(SLEW, 1e-15), (1.0001e-6, 1e-15)], "point 2 has slew 1.0001e-06 s and load 1e-15 F, past slew 1e-06 s"),
    ([(SLEW, 1e-15), (0.1, 0.005)], "point 2 has slew 0.1 s and load 0.005 F, past"),
    ([(SLEW, 1.0001e-9)], "point 1 has slew .* and load 1.0001e-09 F, past"),
])
def test_point_in_other_units_fails(ebufn_tt, points, message):
    with pytest.raises(MeasureError, match=message):
        measure.table_job(ebufn_tt, arc(ebufn_tt, "combinational"), "rise", points)
    measure.table_job(ebufn_tt, arc(ebufn_tt, "combinational"), "rise", [(1e-6, 1e-9)])
    with pytest.raises(MeasureError, match="point 1 has slew 2e-06 s, past slew 1e-06 s"):
        measure.disable_job(ebufn_tt, arc(ebufn_tt, "three_state_disable"), "rise", [2e-6])


def test_empty_row_and_bad_load_fail(ebufn_tt):
    with pytest.raises(MeasureError, match="no point"):
        measure.table_job(ebufn_tt, arc(ebufn_tt, "combinational"), "rise", [])
    with pytest.raises(MeasureError, match="no point"):
        measure.disable_job(ebufn_tt, arc(ebufn_tt, "three_state_disable"), "rise", [])
    with pytest.raises(MeasureError, match="load"):
        measure.charge_job(ebufn_tt, "A", {"TE_B": 0}, -1e-15)
    with pytest.raises(MeasureError, match="unknown start"):
        measure.enable_job(ebufn_tt, arc(ebufn_tt, "three_state_enable"), "rise", [(SLEW, 1e-15)], "steady")


def test_read_charge_is_in_farads(ebufn_tt):
    values = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        for step in range(1, measure.CURVE_STEPS + 1):
            values[f"{edge}_q{step}"] = -sign * 2e-15 * 1.8 * step / measure.CURVE_STEPS
    found = measure.read_charge(ebufn_tt, values, "a")
    assert found["rise"].threshold == pytest.approx(2e-15)
    assert found["fall"].whole == pytest.approx(2e-15)
    assert found["rise"].curve[-1] == pytest.approx((1.8, 3.6e-15))
    with pytest.raises(MeasureError, match="not positive"):
        measure.read_charge(ebufn_tt, {**values, "rise_q5": 1e-15}, "a")


# results of the same jobs on commit 1bbc860, before the decks looped, as ngspice 45 printed them

REFERENCE = {
    "arc": {"p1_delay": 1.92194e-10, "p1_transition": 1.70219e-10},
    "hold": {"p1_delay": 4.47336e-11, "p1_transition": 1.91099e-11},
    "pull": {"p1_delay": 1.15799e-10, "p1_transition": 5.01024e-11, "p1_initial": 1.56845, "p1_release": 0.00040503},
    "sequence": {"p1_delay": 1.25541e-10, "p1_transition": 8.3882e-11},
    "disable": {"p1_delay": 1.67446e-11, "p1_before": 1.96041e-05},
    "charge": {
        "rise_q1": -4.76788e-16, "rise_q2": -9.5503e-16, "rise_q3": -1.44578e-15, "rise_q4": -1.98671e-15,
        "rise_q5": -2.711e-15, "rise_q6": -3.74558e-15, "rise_q7": -4.33892e-15, "rise_q8": -4.91873e-15,
        "rise_q9": -5.49647e-15, "rise_q10": -6.07513e-15,
        "fall_q1": 5.77841e-16, "fall_q2": 1.15539e-15, "fall_q3": 1.73481e-15, "fall_q4": 2.31821e-15,
        "fall_q5": 2.92037e-15, "fall_q6": 3.72261e-15, "fall_q7": 4.60173e-15, "fall_q8": 5.09876e-15,
        "fall_q9": 5.58017e-15, "fall_q10": 6.05919e-15,
    },
}


@pytest.mark.ngspice
def test_results_do_not_move(tmp_path, ebufn_tt, einvp_ss):
    enable = arc(einvp_ss, "three_state_enable")
    made = {
        "arc": measure.table_job(ebufn_tt, arc(ebufn_tt, "combinational"), "rise", [(SLEW, 5.9135201909172605e-15)]),
        "hold": measure.table_job(einvp_ss, enable, "fall", [(SLEW, measure.FIRST_LOAD)]),
        "pull": measure.enable_job(einvp_ss, enable, "rise", [(0.01e-9, measure.FIRST_LOAD)], enable_start.PULL),
        "sequence": measure.enable_job(einvp_ss, enable, "fall", [(0.4665268e-9, 2.918588e-15)],
                                       enable_start.EINVP_2_SS_FALL),
        "disable": measure.disable_job(ebufn_tt, arc(ebufn_tt, "three_state_disable"), "fall", [0.1e-9]),
        "charge": measure.charge_job(einvp_ss, "TE", {"A": 1}, measure.FIRST_LOAD),
    }
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    results = dict(zip(made, pool.run(list(made.values()))))
    for kind, expected in REFERENCE.items():
        for name, value in expected.items():
            assert results[kind][name] == pytest.approx(value, rel=1e-6), f"{kind} {name}"
    charges = measure.read_charge(einvp_ss, results["charge"], "TE")
    assert charges["rise"].threshold == pytest.approx(2.711e-15 / 0.8, rel=1e-6)
