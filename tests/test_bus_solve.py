import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from bus_decks import TT, four_drivers, ladder, one_driver
from hover_bus import kit as kitmod
from hover_bus.bus import cases, models, reference, solve, wire
from hover_bus.bus.branch import Branch
from hover_bus.bus.solve import Ramp, SolveError
from hover_bus.bus.wire import Network
from hover_bus.checks import start_voltage
from pin_models import FF, NS, PS, branch_for, model_set, release_charge

ROOT = Path(__file__).resolve().parents[1]
LINES = ROOT / "tests" / "cases" / "bus_solve"
VDD = 1.8
MV = 1e-3

# thresholds that differ by edge and a derate below 1, so a swapped edge or a lost derate shows
HEADER = dataclasses.replace(kitmod.header("hd"), delay_threshold={"rise": 50.0, "fall": 40.0},
                             slew_lower={"rise": 20.0, "fall": 10.0}, slew_upper={"rise": 80.0, "fall": 80.0},
                             derate=0.75)


def levels(edge):
    """Fractions of the swing from the starting rail at the delay, first and last slew thresholds."""
    lower, upper = HEADER.slew_lower[edge] / 100, HEADER.slew_upper[edge] / 100
    delay = HEADER.delay_threshold[edge] / 100
    if edge == "rise":
        return delay, lower, upper
    return 1 - delay, 1 - upper, 1 - lower


def stage(resistance=1000.0, capacitance=100 * FF, thevenin=False):
    """One RC stage: an ideal source at d through the resistor to n, or the source's own resistance into n."""
    if thevenin:
        return Network(("n",), (), (("n", capacitance),), {}), "n", resistance
    return Network(("d", "n"), (("d", "n", resistance),), (("n", capacitance),), {}), "d", 0.0


def one(network, driver, source, edge, offset=0.0):
    return solve.respond(network, [], driver, source, offset, {"pin": "n"}, VDD, edge, HEADER)["pin"]


def swing(edge, offset):
    """Start (V) and step from the start to the far rail (V)."""
    start = (0.0 if edge == "rise" else VDD) + offset
    return start, (VDD if edge == "rise" else 0.0) - start


# one stage

@pytest.mark.parametrize("thevenin", [False, True], ids=["ideal source", "source resistance"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_stage_step_response_is_the_exponential(edge, thevenin):
    network, driver, resistance = stage(thevenin=thevenin)
    tau = 100 * PS
    found = one(network, driver, Ramp(30 * PS, 0.0, resistance), edge)

    # v = start + step (1 - exp(-t / tau)), so a fraction f of the step is reached at -tau ln(1 - f)
    delay, early, late = levels(edge)
    assert found.delay == pytest.approx(30 * PS - tau * math.log(1 - delay), rel=1e-9)
    assert found.first == pytest.approx(30 * PS - tau * math.log(1 - early), rel=1e-9)
    assert found.transition == pytest.approx(tau * math.log((1 - early) / (1 - late)) / 0.75, rel=1e-9)

    # rise: 50% at ln 2 tau, 20% to 80% in ln 4 tau; fall: 40% at ln 2.5 tau, 80% to 10% in ln 8 tau
    hand = {"rise": (69.3147 * PS, 138.6294 * PS / 0.75), "fall": (91.6291 * PS, 207.9442 * PS / 0.75)}[edge]
    assert found.delay - 30 * PS == pytest.approx(hand[0], abs=1e-4 * PS)
    assert found.transition == pytest.approx(hand[1], abs=1e-4 * PS)


def after_ramp(tau, duration, fraction):
    """Time after a ramp's end at which one RC stage reaches `fraction` of the step, where that is after it:
    1 - v = (tau / T)(1 - exp(-T / tau)) exp(-(t - end) / tau) for a ramp of whole swing T."""
    ratio = tau / duration * (1 - math.exp(-duration / tau)) / (1 - fraction)
    assert ratio > 1, "the crossing lies on the ramp"
    return tau * math.log(ratio)


@pytest.mark.parametrize("thevenin", [False, True], ids=["ideal source", "source resistance"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_stage_ramp_response_after_the_ramp(edge, thevenin):
    network, driver, resistance = stage(3000.0, 100 * FF, thevenin)
    tau, duration = 300 * PS, 100 * PS

    # the table's transition comes back to the whole swing through the edge's own slew thresholds and derate
    span = (HEADER.slew_upper[edge] - HEADER.slew_lower[edge]) / 100
    source = solve.ramp(200 * PS, duration * span / 0.75, HEADER, edge, resistance)
    assert source.duration == pytest.approx(duration, rel=1e-12)
    assert source.end == pytest.approx(250 * PS, rel=1e-12)
    found = one(network, driver, source, edge)

    delay, early, late = levels(edge)
    assert found.delay == pytest.approx(250 * PS + after_ramp(tau, duration, delay), rel=1e-9)
    assert found.first == pytest.approx(250 * PS + after_ramp(tau, duration, early), rel=1e-9)
    assert found.last == pytest.approx(250 * PS + after_ramp(tau, duration, late), rel=1e-9)
    assert found.transition == pytest.approx((found.last - found.first) / 0.75, rel=1e-12)


def on_ramp(tau, duration, fraction):
    """Time after a ramp's start at which one RC stage reaches `fraction` of the step while the ramp lasts:
    v = (t - tau (1 - exp(-t / tau))) / T."""
    return brentq(lambda t: (t - tau * (1 - math.exp(-t / tau))) / duration - fraction, 0.0, duration,
                        xtol=1e-20)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_stage_ramp_response_on_the_ramp(edge):
    network, driver, _ = stage(200.0, 100 * FF)
    tau, duration = 20 * PS, 400 * PS
    found = one(network, driver, Ramp(100 * PS, duration), edge)
    delay, early, late = levels(edge)
    begin = 100 * PS - duration / 2
    assert found.delay == pytest.approx(begin + on_ramp(tau, duration, delay), rel=1e-9)
    assert found.first == pytest.approx(begin + on_ramp(tau, duration, early), rel=1e-9)
    assert found.last == pytest.approx(begin + on_ramp(tau, duration, late), rel=1e-9)
    # far from its start a ramp through one stage lags by tau, less tau exp(-t / tau)
    assert found.delay - (begin + delay * duration) == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("beyond", [20 * MV, -20 * MV], ids=["beyond the rail", "toward the far rail"])
def test_a_start_offset_moves_the_arrival_as_the_hand_calculation_says(edge, beyond):
    network, driver, _ = stage(3000.0, 100 * FF)
    tau, source = 300 * PS, Ramp(200 * PS, 100 * PS)
    offset = -beyond if edge == "rise" else beyond
    at_rail = one(network, driver, source, edge)
    moved = one(network, driver, source, edge, offset)

    # after the ramp the distance to the far rail scales with the step, so the crossing moves by tau ln(step ratio)
    shift = tau * math.log((VDD + beyond) / VDD)
    assert moved.delay - at_rail.delay == pytest.approx(shift, rel=1e-6)
    assert shift == pytest.approx({20 * MV: 3.3149 * PS, -20 * MV: -3.3520 * PS}[beyond], abs=1e-4 * PS)

    # the slew thresholds move by the same, so the transition stays
    assert moved.transition == pytest.approx(at_rail.transition, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_pin_on_the_node_of_an_ideal_source_sees_the_ramp_itself(edge):
    network, driver, _ = stage()
    offset = -18 * MV if edge == "rise" else 18 * MV
    found = solve.respond(network, [], driver, Ramp(100 * PS, 200 * PS), offset, {"source": "d", "pin": "n"}, VDD,
                          edge, HEADER)
    start, step = swing(edge, offset)
    first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    source = found["source"]
    for kind, moment in (("delay", source.delay), (first, source.first), (last, source.last)):
        level = reference.threshold(HEADER, VDD, edge, kind)
        assert moment == pytest.approx(200 * PS * (level - start) / step, rel=1e-9), kind
    # a ramp of 200 ps whole swing has its 20% to 80% in 120 ps, or 140 ps from 80% to 10% falling
    span = 0.6 if edge == "rise" else 0.7
    assert source.transition == pytest.approx(200 * PS * span * VDD / abs(step) / 0.75, rel=1e-9)
    assert source.delay < found["pin"].delay


# networks

def line_arrivals(name, edge):
    case = cases.parse(LINES / f"{name}.toml")
    network = wire.network(case, TT)
    branches = solve.net_branches(case, TT, edge, model_set(shorts=("ebufn_1",)), network)
    receivers = {item.name: network.pins[item.name] for item in case.receivers}
    offset = -10 * MV if edge == "rise" else 10 * MV
    found = solve.respond(network, branches, network.pins["d0"], Ramp(80 * PS, 150 * PS), offset, receivers, VDD,
                          edge, HEADER)
    return case, found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_no_receiver_on_a_plain_line_arrives_before_one_nearer_the_driver(edge):
    results = {}
    for name in ("line_near_first", "line_far_first"):
        case, found = line_arrivals(name, edge)
        assert list(found) == [item.name for item in case.receivers]
        ordered = sorted(case.receivers, key=lambda item: item.at)
        delays = [found[item.name].delay for item in ordered]
        assert all(later > earlier for earlier, later in zip(delays, delays[1:])), (name, delays)
        results[name] = {key: value.delay for key, value in found.items()}
    assert results["line_near_first"] == pytest.approx(results["line_far_first"], rel=1e-12)


def independent(network, branches, driver_node, source, offset, receivers, edge):
    """First crossings of each receiver by stiff integration of the node equations, the driver node set by
    the source; the matrices are built here, not by the module."""
    nodes = list(network.nodes)
    capacitance = dict.fromkeys(nodes, 0.0)
    links = [(first, second, 1 / ohms) for first, second, ohms in network.resistors]
    for node, farads in network.capacitors:
        capacitance[node] += farads
    for number, (node, branch) in enumerate(branches):
        capacitance[node] += branch.ca
        inner = f"inner{number}"
        nodes.append(inner)
        capacitance[inner] = branch.cb
        links.append((node, inner, branch.cb / branch.tau))
    free = [node for node in nodes if node != driver_node]
    place = {node: index for index, node in enumerate(free)}
    size = len(free)
    matrix, drive = np.zeros((size, size)), np.zeros(size)
    for first, second, siemens in links:
        for here, there in ((first, second), (second, first)):
            if here == driver_node:
                continue
            matrix[place[here], place[here]] -= siemens
            if there == driver_node:
                drive[place[here]] += siemens
            else:
                matrix[place[here], place[there]] += siemens
    scale = np.array([1 / capacitance[node] for node in free])
    matrix, drive = scale[:, None] * matrix, scale * drive

    start, step = swing(edge, offset)
    end = VDD if edge == "rise" else 0.0

    def voltage(moment):
        return start + step * min(max((moment - source.begin) / source.duration, 0.0), 1.0)

    def change(moment, state):
        return matrix @ state + drive * voltage(moment)

    wanted = {}
    for name, node in receivers.items():
        for kind in ("delay", "lower", "upper"):
            level = reference.threshold(HEADER, VDD, edge, kind)
            wanted[(name, kind)] = (place[node], level)
    events = []
    for row, level in wanted.values():
        def crossed(moment, state, row=row, level=level):
            return state[row] - level
        events.append(crossed)
    state = np.full(size, start)
    found = {}
    for begin, finish in ((source.begin, source.end), (source.end, source.end + 200 * NS)):
        run = solve_ivp(change, (begin, finish), state, method="Radau", rtol=1e-11, atol=1e-13 * VDD,
                        events=events, jac=matrix, first_step=1e-16)
        assert run.success, run.message
        for key, times in zip(wanted, run.t_events):
            if len(times) and key not in found:
                found[key] = times[0]
        state = run.y[:, -1]
    assert state == pytest.approx(np.full(size, end), abs=1e-6)
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_modes_agree_with_stiff_integration_on_a_four_driver_bus(edge):
    case = four_drivers()
    network = ladder(case)
    branches = solve.net_branches(case, TT, edge, model_set(), network)
    receivers = {item.name: network.pins[item.name] for item in case.receivers}
    receivers["far driver"] = network.pins["right"]
    source, offset = Ramp(60 * PS, 180 * PS), (-15 if edge == "rise" else 15) * MV
    found = solve.respond(network, branches, network.pins["left"], source, offset, receivers, VDD, edge, HEADER)
    other = independent(network, branches, network.pins["left"], source, offset, receivers, edge)
    early, late = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    for name, arrival in found.items():
        assert arrival.delay == pytest.approx(other[(name, "delay")], abs=0.01 * PS), name
        assert arrival.first == pytest.approx(other[(name, early)], abs=0.01 * PS), name
        assert arrival.last == pytest.approx(other[(name, late)], abs=0.01 * PS), name
    delays = [found[name].delay for name in ("middle", "end")]
    assert delays[0] < delays[1]


def test_halving_the_sample_step_moves_no_arrival():
    case = four_drivers()
    network = ladder(case)
    receivers = {item.name: network.pins[item.name] for item in case.receivers}
    for edge in ("rise", "fall"):
        branches = solve.net_branches(case, TT, edge, model_set(), network)
        arguments = (network, branches, network.pins["left"], Ramp(60 * PS, 180 * PS), 0.0, receivers, VDD, edge,
                     HEADER)
        base = solve.respond(*arguments)
        halved = solve.respond(*arguments, step=solve.STEP / 2)
        for name in receivers:
            assert abs(halved[name].delay - base[name].delay) <= 0.01 * PS, (edge, name)
            assert abs(halved[name].transition - base[name].transition) <= 0.01 * PS, (edge, name)


# pins and start of a case

def test_every_pin_but_the_enabling_driver_is_a_branch_at_its_node():
    case = four_drivers()
    network = ladder(case)
    found = solve.net_branches(case, TT, "fall", model_set(), network)
    wanted = [(network.pins[name], branch_for(short, pin, state, "fall"))
              for role, name, short, pin, state in models.net_pins(case, "fall") if role != "enabling"]
    assert [node for node, _ in found] == [node for node, _ in wanted]
    assert len(found) == len(case.drivers) - 1 + len(case.receivers)
    for (_, branch), (_, known) in zip(found, wanted):
        assert branch.ca == pytest.approx(known.ca, rel=1e-6)
        assert branch.cb == pytest.approx(known.cb, rel=1e-6)
        assert branch.tau == pytest.approx(known.tau, rel=1e-6)


def test_the_start_offset_is_the_release_charge_over_the_quasi_static_capacitance():
    case = four_drivers()
    network = ladder(case)
    data = model_set()
    for edge in ("rise", "fall"):
        capacitance = start_voltage.net_capacitance(case, TT, edge, data, network)
        curve = start_voltage.holder_release(case, TT, edge, data)["curve"]
        charge = start_voltage.release_at(curve, 10 * NS)
        assert charge == pytest.approx(release_charge("einvp_2", edge, 1), rel=0.02)
        found = solve.start_offset(case, TT, edge, data, 10 * NS, network)
        assert found == pytest.approx(charge / capacitance, rel=1e-6)
        # a rising bus starts below ground and a falling one above the supply
        assert (found < 0) == (edge == "rise")
    assert solve.start_offset(one_driver(), TT, "rise", model_set(shorts=("ebufn_1",)), 10 * NS) == 0.0


# bad input

BRANCH = Branch(1 * FF, 0.5 * FF, 1 * NS)


def good():
    network, driver, _ = stage()
    return {"network": network, "branches": [("n", BRANCH)], "driver_node": driver,
            "source": Ramp(50 * PS, 100 * PS), "offset": 0.0, "receivers": {"pin": "n"}, "vdd": VDD,
            "edge": "rise", "header": HEADER}


def test_the_good_inputs_solve():
    assert solve.respond(**good())["pin"].delay > 50 * PS


def network_with(**fields):
    return dataclasses.replace(good()["network"], **fields)


@pytest.mark.parametrize("change, message", [
    ({"network": None}, "no wire network (NoneType)"),
    ({"network": network_with(nodes=())}, "the network's nodes are ()"),
    ({"network": network_with(nodes=("d", "n", "n"))}, "names a node twice"),
    ({"network": network_with(resistors=(("d", "x", 10.0),))}, "a resistor sits on node 'x'"),
    ({"network": network_with(resistors=(("d", "n", 0.0),))}, "resistor d-n is 0, must be above 0"),
    ({"network": network_with(resistors=(("d", "n", math.nan),))}, "resistor d-n is nan, not a number"),
    ({"network": network_with(resistors=(("d", "n"),))}, "is not two nodes and a resistance"),
    ({"network": network_with(capacitors=(("n", -1 * FF),))}, "capacitor at n is -1e-15, must be at least 0"),
    ({"network": network_with(capacitors=(("q", 1 * FF),))}, "a capacitor sits on node 'q'"),
    ({"network": network_with(capacitors=(("n", "1f"),))}, "capacitor at n is '1f', not a number"),
    ({"network": network_with(capacitors=()), "branches": []}, "node n has no capacitance"),
    ({"network": network_with(nodes=("d", "n", "island"))}, "node island has no path to the driver at d"),
    ({"driver_node": "z"}, "the driver sits on node 'z'"),
    ({"receivers": {"pin": "z"}}, "receiver pin sits on node 'z'"),
    ({"receivers": {}}, "no receivers to read"),
    ({"branches": [("z", BRANCH)]}, "branch 1 sits on node 'z'"),
    ({"branches": [("n", Branch(-1 * FF, 0.5 * FF, 1 * NS))]}, "Ca of branch 1 is -1e-15"),
    ({"branches": [("n", Branch(1 * FF, 0.5 * FF, 0.0))]}, "tau of branch 1 is 0, must be above 0"),
    ({"branches": [("n", {"ca": 1 * FF, "tau": 1 * NS})]}, "Cb of branch 1 is None, not a number"),
    ({"branches": [BRANCH]}, "branch 1 is Branch"),
    ({"source": (50 * PS, 100 * PS)}, "the source is (5e-11, 1e-10), not a Ramp"),
    ({"source": Ramp(50 * PS, -1 * PS)}, "the ramp's duration is -1e-12"),
    ({"source": Ramp(math.inf, 1 * PS)}, "the ramp's midpoint is inf"),
    ({"source": Ramp(50 * PS, 100 * PS, -5.0)}, "the source resistance is -5"),
    ({"edge": "up"}, "edge 'up' must be rise or fall"),
    ({"vdd": 0.0}, "the supply is 0, must be above 0"),
    ({"offset": 0.5}, "the bus starts at 0.5 V, past the 0.36 V threshold of a rise edge"),
    ({"offset": -0.5, "edge": "fall"}, "the bus starts at 1.3 V, past the 1.44 V threshold of a fall edge"),
    ({"offset": math.nan}, "the start offset is nan"),
])
def test_bad_input_fails_in_one_line(change, message):
    with pytest.raises(SolveError, match="^bus response: ") as caught:
        solve.respond(**{**good(), **change})
    text = str(caught.value)
    assert message in text and "\n" not in text


def test_a_dict_branch_from_the_model_file_serves_as_a_branch():
    inputs = good()
    as_dict = solve.respond(**{**inputs, "branches": [("n", {"ca": 1 * FF, "cb": 0.5 * FF, "tau": 1 * NS})]})
    assert as_dict["pin"].delay == solve.respond(**inputs)["pin"].delay


def test_a_crossing_past_the_window_fails_in_one_line():
    inputs = good()
    found = solve.respond(**inputs)["pin"]
    with pytest.raises(SolveError, match=r"^case: pin never crosses 1.44 V within the rise window, which ends "
                                         r"200 ps after the ramp begins$"):
        solve.respond(**inputs, label="case", stop=200 * PS)
    assert found.last > 200 * PS
    with pytest.raises(SolveError, match="the solve window ends at -10 ps, before the ramp begins at 0 ps"):
        solve.respond(**inputs, stop=-10 * PS)
