import copy
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hover_bus import cells as cellmod
from hover_bus import kit as kitmod
from hover_bus import liberty
from hover_bus.bus import cases, load, models, wire
from hover_bus.bus.branch import Branch
from hover_bus.bus.models import ModelError
from hover_bus.checks import sta
from hover_bus.liberty_text import LibertyError
from hover_bus.tables import Table
from pin_models import model_set
from synthetic import WRITTEN_BY, synthetic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/load"
DEFAULT = ROOT / "tests/cases/bus/default.toml"
SIX = ROOT / "tests/cases/bus/six_drivers.toml"
TT = "tt_025C_1v80"
FF, PS, PF = 1e-15, 1e-12, 1e-12
SLEW = 122.4745 * PS
NO_WIRE = wire.Network((), (), (), {})

# written capacitances (pF) of the made-up library, every cell, pin and edge a different value
WRITTEN = {
    "ebufn_1": {"A": (0.001679078, 0.001528389), "TE_B": (0.003148889, 0.002408078),
                "Z": (0.003193322, 0.003844456)},
    "einvp_2": {"A": (0.002271534, 0.002049817), "TE": (0.002936127, 0.002614903),
                "Z": (0.004718266, 0.005331479)},
}


def made_up(short, corner=TT, max_load=0.1 * PF):
    """A made-up result whose enable tables reach 100 fF, with WRITTEN as its pins' capacitances."""
    result = synthetic(short, corner)
    result["max_load_ext"] = max_load
    for entry in result["tables"]:
        if len(entry["loads_ext"]) == 3:
            entry["loads_ext"] = [0.5 * FF, 10 * FF, 100 * FF]
    for pin, (rise, fall) in WRITTEN[short].items():
        caps = {"rise": rise * PF, "fall": fall * PF, "capacitance": max(rise, fall) * PF}
        result["pins"][pin] = {"max": caps, "min": caps} if pin == "Z" else caps
    return result


def write(folder, max_load=0.1 * PF, omit=()):
    path = Path(folder) / f"{TT}.lib"
    liberty.write_library(path, "hd", TT, [made_up("ebufn_1", max_load=max_load), made_up("einvp_2", max_load=max_load)],
                          provenance=WRITTEN_BY, omit=omit)
    return path


@pytest.fixture(scope="module")
def library_path(tmp_path_factory):
    return write(tmp_path_factory.mktemp("lib"))


@pytest.fixture(scope="module")
def library(library_path):
    return liberty.read_library(library_path, corner=TT)


@pytest.fixture(scope="module")
def pin_models():
    return model_set(TT)


def one_line(error):
    message = str(error.value)
    assert "\n" not in message
    return message


# pin sum against OpenSTA

def instances(path):
    """{instance: (cell, {pin: net})} of a flat Verilog netlist of library cells."""
    found = {}
    for cell, name, body in re.findall(r"^\s*sky130_fd_sc_hd__(\w+) (\w+) \((.*)\);$", path.read_text(), re.M):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", body)))
    return found


def test_netlists_hold_the_cases_pins():
    for path in sorted(CASES.glob("*.toml")):
        case = cases.parse(path)
        netlist = instances(path.with_suffix(".v"))
        assert sorted(netlist) == sorted(item.name for item in (*case.drivers, *case.receivers)), path
        for driver in case.drivers:
            cell = cellmod.cell(case.kit, driver.cell)
            short, pins = netlist[driver.name]
            assert short == driver.cell and pins["Z"] == "bus"
            if driver.name == case.enable.driver:
                assert "bus" not in (pins["A"], pins[cell.enable])
            else:
                assert pins["A"] == f"1'b{driver.a}"
                assert pins[cell.enable] == f"1'b{1 - cellmod.enabled_state(cell)}"
        for receiver in case.receivers:
            short, pins = netlist[receiver.name]
            assert short == receiver.cell and pins[receiver.pin] == "bus"
            state = models.receiver_state(cellmod.cell(case.kit, receiver.cell), receiver.pin)
            other, value = state.split("=")
            assert pins[other] == f"1'b{value}"


# OpenSTA keeps each pin capacitance in single precision and prints total_output_net_capacitance with 8 decimals
# of a pF, so the two sums must agree within one unit of that last decimal, 1e-8 pF (1e-5 fF)
PRINTED = 1e-8 * PF


@pytest.mark.sta
@pytest.mark.parametrize("name", ["mixed", "single"])
@pytest.mark.parametrize("edge", load.EDGES)
def test_pin_sum_is_what_report_dcalc_prints(library_path, library, name, edge):
    case = cases.parse(CASES / f"{name}.toml")
    arcs = sta.report_dcalc(library_path, CASES / f"{name}.v", name, "d0/TE_B", "d0/Z", SLEW, 0.0, "max")
    printed = sta.pick(arcs, edge, "three_state_enable").load
    ours = load.pin_sum(case, TT, edge, library, NO_WIRE)
    print(f"{name} Z {edge}: pin sum {ours / FF:.6f} fF, report_dcalc {printed / FF:.6f} fF")
    assert abs(ours - printed) <= PRINTED


def test_pin_sum_counts_every_pin_at_its_written_value(library):
    case = cases.parse(CASES / "mixed.toml")
    # Z: three ebufn_1 and two einvp_2; inputs: A of each cell, TE and TE_B
    for index, edge in enumerate(load.EDGES):
        expected = (3 * WRITTEN["ebufn_1"]["Z"][index] + 2 * WRITTEN["einvp_2"]["Z"][index]
                    + WRITTEN["ebufn_1"]["A"][index] + WRITTEN["einvp_2"]["A"][index]
                    + WRITTEN["einvp_2"]["TE"][index] + WRITTEN["ebufn_1"]["TE_B"][index]) * PF
        assert load.pin_sum(case, TT, edge, library, NO_WIRE) == pytest.approx(expected, rel=1e-12)


def test_pin_sum_adds_the_whole_wire(library):
    case = cases.parse(CASES / "mixed.toml")
    network = wire.network(case, TT)
    assert network.total_capacitance > 5 * FF
    for edge in load.EDGES:
        bare = load.pin_sum(case, TT, edge, library, NO_WIRE)
        assert load.pin_sum(case, TT, edge, library) == pytest.approx(bare + network.total_capacitance, rel=1e-12)


# moments

def line(resistance, capacitance, count, middle=False):
    """A uniform line of `count` pi segments, driven at w0; with `middle`, a second such line joins w0 too."""
    names = [f"w{index}" for index in range(count + 1)]
    resistors = [(names[index], names[index + 1], resistance / count) for index in range(count)]
    charge = [capacitance / count] * (count + 1)
    charge[0] = charge[-1] = capacitance / count / 2
    capacitors = list(zip(names, charge))
    if middle:
        other = [f"v{index}" for index in range(1, count + 1)]
        chain = ["w0"] + other
        resistors += [(chain[index], chain[index + 1], resistance / count) for index in range(count)]
        capacitors += [("w0", capacitance / count / 2)] + list(zip(other, charge[1:]))
        names += other
    return wire.Network(tuple(names), tuple(resistors), tuple(capacitors), {})


def test_moments_of_a_uniform_line_are_its_closed_form():
    # Y = sqrt(sC/R) tanh(sqrt(sRC)) = s C - s^2 R C^2 / 3 + s^3 2 R^2 C^3 / 15 - ...
    resistance, capacitance = 268.0, 23.4 * FF
    y1, y2, y3 = load.admittance_moments(line(resistance, capacitance, 2000), (), "w0")
    assert y1 == pytest.approx(capacitance, rel=1e-12)
    assert y2 == pytest.approx(-resistance * capacitance ** 2 / 3, rel=1e-6)
    assert y3 == pytest.approx(2 * resistance ** 2 * capacitance ** 3 / 15, rel=1e-6)


def test_two_lines_from_a_middle_driver_add():
    resistance, capacitance = 268.0, 23.4 * FF
    y1, y2, y3 = load.admittance_moments(line(resistance, capacitance, 2000, middle=True), (), "w0")
    assert y1 == pytest.approx(2 * capacitance, rel=1e-12)
    assert y2 == pytest.approx(-2 * resistance * capacitance ** 2 / 3, rel=1e-6)
    assert y3 == pytest.approx(4 * resistance ** 2 * capacitance ** 3 / 15, rel=1e-6)


def test_moments_of_a_case_wire_are_those_of_its_pi_ladder():
    # N pi segments: y2 = -R C^2 / 3 (1 - 1 / (4 N^2)) exactly
    case = cases.parse(DEFAULT)
    network = wire.network(case, TT)
    count = len(network.resistors)
    assert count == 30
    y1, y2, _ = load.admittance_moments(network, (), network.pins["d0"])
    resistance, capacitance = network.total_resistance, network.total_capacitance
    assert y1 == pytest.approx(capacitance, rel=1e-12)
    assert y2 == pytest.approx(-resistance * capacitance ** 2 / 3 * (1 - 1 / (4 * count ** 2)), rel=1e-12)


def test_branch_moments_at_the_driver_and_behind_a_resistor():
    branch = Branch(2.0 * FF, 0.6 * FF, 1.5e-9)
    alone = wire.Network(("w0",), (), (), {})
    assert load.admittance_moments(alone, [("w0", branch)], "w0") == pytest.approx(
        (2.6 * FF, -1.5e-9 * 0.6 * FF, 1.5e-9 ** 2 * 0.6 * FF), rel=1e-12)

    # a 1 kohm resistor to the branch: Y / (1 + R Y)
    behind = wire.Network(("w0", "w1"), (("w0", "w1", 1e3),), (), {})
    y1, y2, y3 = 2.6 * FF, -0.9e-24, 1.35e-33
    expected = (y1, y2 - 1e3 * y1 ** 2, y3 - 2e3 * y1 * y2 + 1e6 * y1 ** 3)
    assert load.admittance_moments(behind, [("w1", branch)], "w0") == pytest.approx(expected, rel=1e-9)


def matrix_moments(network, branches, driver):
    """y1, y2 and y3 from the node equations: G v_k = -C v_(k-1) off the driver, v_0 = 1 everywhere."""
    names = list(network.nodes) + [f"b{index}" for index in range(len(branches))]
    at = {name: index for index, name in enumerate(names)}
    conductance = np.zeros((len(names), len(names)))
    capacitance = np.zeros(len(names))

    def resistor(first, second, ohms):
        for one, other in ((at[first], at[second]), (at[second], at[first])):
            conductance[one, one] += 1 / ohms
            conductance[one, other] -= 1 / ohms

    for first, second, ohms in network.resistors:
        resistor(first, second, ohms)
    for node, farads in network.capacitors:
        capacitance[at[node]] += farads
    for index, (node, branch) in enumerate(branches):
        capacitance[at[node]] += branch.ca
        capacitance[at[f"b{index}"]] += branch.cb
        resistor(node, f"b{index}", branch.rb)
    free = [index for index in range(len(names)) if index != at[driver]]
    inner = conductance[np.ix_(free, free)]
    voltages = np.ones(len(free))
    found = [capacitance.sum()]
    for _ in range(2):
        voltages = -np.linalg.solve(inner, capacitance[free] * voltages)
        found.append(float(capacitance[free] @ voltages))
    return tuple(found)


@pytest.mark.parametrize("path", [DEFAULT, SIX], ids=["default", "six_drivers"])
@pytest.mark.parametrize("edge", load.EDGES)
def test_moments_of_a_case_match_the_node_equations(pin_models, path, edge):
    case = cases.parse(path)
    network = wire.network(case, TT)
    branches = load.net_branches(case, TT, edge, pin_models, network)
    driver = network.pins[case.enable.driver]
    assert len(branches) == len(case.drivers) + len(case.receivers) - 1
    assert load.admittance_moments(network, branches, driver) == pytest.approx(
        matrix_moments(network, branches, driver), rel=1e-9)


def test_moments_refuse_a_wire_that_is_not_a_tree():
    ring = wire.Network(("w0", "w1", "w2"), (("w0", "w1", 1.0), ("w1", "w2", 1.0), ("w2", "w0", 1.0)),
                        (("w1", 1 * FF),), {})
    with pytest.raises(load.LoadError, match="closes a loop") as error:
        load.admittance_moments(ring, (), "w0")
    one_line(error)
    apart = wire.Network(("w0", "w1"), (), (("w1", 1 * FF),), {})
    with pytest.raises(load.LoadError, match="not joined to the driver"):
        load.admittance_moments(apart, (), "w0")
    with pytest.raises(load.LoadError, match="not on the wire"):
        load.admittance_moments(apart, (), "w9")
    with pytest.raises(load.LoadError, match="not on the wire"):
        load.admittance_moments(apart, [("w9", Branch(1 * FF, 0.0, 1e-9))], "w0")
    with pytest.raises(load.LoadError, match="not a positive resistance"):
        load.admittance_moments(wire.Network(("w0", "w1"), (("w0", "w1", 0.0),), (), {}), (), "w0")


# pi model

def test_pi_model_of_a_lumped_capacitor_is_that_capacitor():
    assert load.pi_model(7.5 * FF, 0.0, 0.0) == load.Pi(7.5 * FF, 0.0, 0.0)
    alone = wire.Network(("w0",), (), (("w0", 7.5 * FF),), {})
    assert load.pi_model(*load.admittance_moments(alone, (), "w0")) == load.Pi(7.5 * FF, 0.0, 0.0)


def test_pi_model_of_a_capacitor_behind_a_resistor_is_that_pair():
    behind = wire.Network(("w0", "w1"), (("w0", "w1", 2e3),), (("w1", 5 * FF),), {})
    found = load.pi_model(*load.admittance_moments(behind, (), "w0"))
    assert found.near == pytest.approx(0.0, abs=1e-9 * FF)
    assert (found.resistance, found.far) == pytest.approx((2e3, 5 * FF), rel=1e-12)


def test_pi_model_gives_back_the_pi_of_its_moments():
    near, resistance, far = 4 * FF, 850.0, 9 * FF
    moments = (near + far, -resistance * far ** 2, resistance ** 2 * far ** 3)
    found = load.pi_model(*moments)
    assert (found.near, found.resistance, found.far) == pytest.approx((near, resistance, far), rel=1e-12)


@pytest.mark.parametrize("moments", [
    (0.0, 0.0, 0.0), (-1 * FF, 0.0, 0.0), (1 * FF, 1e-25, 1e-33), (1 * FF, -1e-25, -1e-33), (1 * FF, -1e-25, 0.0),
    (1 * FF, 0.0, 1e-33), (1 * FF, -1e-24, 1e-34), (math.nan, 0.0, 0.0), ("1e-15", 0.0, 0.0)],
    ids=["zero", "negative", "y2 positive", "y3 negative", "y3 alone zero", "y2 alone zero", "near below zero",
         "nan", "text"])
def test_pi_model_refuses_moments_of_no_rc_load(moments):
    with pytest.raises(load.LoadError) as error:
        load.pi_model(*moments)
    one_line(error)


# effective capacitance

SLEWS = [10 * PS, 100 * PS, 1000 * PS]
LOADS = [2 * FF, 20 * FF, 60 * FF]
OWN = 3.2 * FF


def table(value):
    """A table whose value at (slew, load) is value(slew, load)."""
    return Table(SLEWS, LOADS, [[value(slew, capacitance) for capacitance in LOADS] for slew in SLEWS])


DELAY = table(lambda slew, capacitance: 50 * PS + 0.3 * slew + 8 * PS / FF * capacitance)
FLAT = table(lambda slew, capacitance: 120 * PS)
RISING = table(lambda slew, capacitance: 40 * PS + 0.2 * slew + 6 * PS / FF * capacitance)


def full_swing(transition):
    return transition / 0.6


def effective(pi, transition=RISING, slew=SLEW, own=OWN):
    return load.effective_capacitance(pi, slew, DELAY, transition, own, 0.5, full_swing, "case/tt/Z rise")


@pytest.mark.parametrize("pi", [load.Pi(30 * FF, 0.0, 0.0), load.Pi(12 * FF, 0.0, 18 * FF), load.Pi(30 * FF, 5e3, 0.0)],
                         ids=["lumped", "no resistance", "no far capacitance"])
def test_a_purely_capacitive_load_ends_at_the_total(pi):
    found = effective(pi)
    assert found.capacitance == 30 * FF
    assert found.index == pytest.approx(30 * FF + OWN, rel=1e-15)
    assert found.delay == pytest.approx(DELAY.lookup(SLEW, 30 * FF + OWN), rel=1e-12)
    assert found.transition == pytest.approx(RISING.lookup(SLEW, 30 * FF + OWN), rel=1e-12)
    assert found.ramp == pytest.approx(found.transition / 0.6, rel=1e-12)


def test_charge_match_of_a_ramp_into_a_pi():
    # a flat 120 ps transition is a 200 ps ramp, at half swing after 100 ps; with tau = 100 ps the far
    # capacitance has taken exp(-1) of its share: Ceff = C1 + C2 / e
    pi = load.Pi(10 * FF, 100 * PS / (5 * FF), 5 * FF)
    found = effective(pi, transition=FLAT)
    assert found.capacitance == pytest.approx(10 * FF + 5 * FF / math.e, rel=1e-12)
    assert found.delay == pytest.approx(DELAY.lookup(SLEW, found.capacitance + OWN), rel=1e-12)
    assert found.transition == 120 * PS and found.ramp == pytest.approx(200 * PS, rel=1e-12)


def test_iteration_ends_at_its_fixed_point_with_the_index_shift():
    pi = load.Pi(10 * FF, 40e3, 6 * FF)
    found = effective(pi)
    assert pi.near < found.capacitance < pi.total
    assert found.steps > 2
    transition = RISING.lookup(SLEW, found.capacitance + OWN)
    assert found.capacitance == pytest.approx(load.charged(pi, 0.5 * full_swing(transition)), rel=1e-8)

    # the table is read at C + own Z, never at C alone
    assert found.delay == pytest.approx(DELAY.lookup(SLEW, found.capacitance + OWN), rel=1e-12)
    assert found.delay > DELAY.lookup(SLEW, found.capacitance) + 20 * PS

    # without it the ramp is faster and charges less of the far capacitance
    without = effective(pi, own=0.0)
    assert without.capacitance < found.capacitance - 0.1 * FF and without.delay < found.delay - 20 * PS


def test_a_slower_ramp_charges_more_of_the_far_capacitance():
    pi = load.Pi(10 * FF, 40e3, 6 * FF)
    assert load.charged(pi, 50 * PS) < load.charged(pi, 500 * PS) < load.charged(pi, 5000 * PS) < pi.total


def test_lookup_just_past_the_last_load_refuses():
    last = LOADS[-1]
    assert effective(load.Pi(last - OWN, 0.0, 0.0)).index == pytest.approx(last, rel=1e-15)
    with pytest.raises(load.LoadError, match="lies past the table's last load of 60.0000 fF; an electrical "
                                             "violation, so no delay is given") as error:
        effective(load.Pi((last - OWN) * (1 + 1e-6), 0.0, 0.0))
    assert one_line(error).startswith("case/tt/Z rise: enable table at C + own Z 3.2000 fF: load ")


def test_a_total_past_the_grid_whose_effective_capacitance_is_on_it_passes():
    # the first step reads past the grid and is held at its end; only the result must lie on it
    pi = load.Pi(40 * FF, 1e6, 25 * FF)
    assert pi.total + OWN > LOADS[-1]
    found = effective(pi)
    assert found.index < LOADS[-1]


def test_lookup_below_the_first_load_refuses():
    with pytest.raises(load.LoadError, match="below the table's first load"):
        effective(load.Pi(0.5 * FF, 0.0, 0.0), own=0.0)


@pytest.mark.parametrize("slew", [SLEWS[0] * (1 - 1e-6), SLEWS[-1] * (1 + 1e-6)], ids=["below", "past"])
def test_slew_just_off_the_grid_refuses(slew):
    with pytest.raises(load.LoadError, match="lies off the table") as error:
        effective(load.Pi(30 * FF, 0.0, 0.0), slew=slew)
    one_line(error)
    for edge in (SLEWS[0], SLEWS[-1]):
        assert effective(load.Pi(30 * FF, 0.0, 0.0), slew=edge).capacitance == 30 * FF


def test_bad_threshold_own_capacitance_or_transition_refuse():
    pi = load.Pi(30 * FF, 0.0, 0.0)
    with pytest.raises(load.LoadError, match="threshold"):
        load.effective_capacitance(pi, SLEW, DELAY, RISING, OWN, 1.0, full_swing)
    with pytest.raises(load.LoadError, match="own Z capacitance"):
        load.effective_capacitance(pi, SLEW, DELAY, RISING, -OWN, 0.5, full_swing)
    with pytest.raises(load.LoadError, match="is not positive"):
        effective(pi, transition=table(lambda slew, capacitance: 0.0))


# the enabling driver of a case

def test_driver_model_of_the_default_case(library, pin_models):
    case = cases.parse(DEFAULT)
    network = wire.network(case, TT)
    header = kitmod.header("hd")
    for edge in load.EDGES:
        found = load.driver_model(case, TT, edge, SLEW, library, pin_models)
        assert found.pin_sum == load.pin_sum(case, TT, edge, library)
        assert found.own == WRITTEN["ebufn_1"]["Z"][load.EDGES.index(edge)] * PF
        branches = load.net_branches(case, TT, edge, pin_models, network)
        assert found.moments == load.admittance_moments(network, branches, network.pins["d0"])
        assert found.pi == load.pi_model(*found.moments)
        assert found.pi.near < found.capacitance < found.moments[0]
        z = library["sky130_fd_sc_hd__ebufn_1"]["Z"]
        index = found.capacitance + found.own
        assert found.effective.index == index
        assert found.delay == z.tables[("three_state_enable", "TE_B", f"cell_{edge}")].lookup(SLEW, index)
        assert found.transition == z.tables[("three_state_enable", "TE_B", f"{edge}_transition")].lookup(SLEW, index)
        assert found.effective.ramp == pytest.approx(header.full_swing(found.transition, edge), rel=1e-12)
        assert found.capacitance == pytest.approx(load.charged(found.pi, 0.5 * found.effective.ramp), rel=1e-8)


def reversed_pins(case):
    return dataclasses.replace(case, drivers=case.drivers[::-1], receivers=case.receivers[::-1])


@pytest.mark.parametrize("path", [DEFAULT, SIX, CASES / "mixed.toml"], ids=["default", "six_drivers", "mixed"])
def test_order_of_the_pins_in_the_case_changes_nothing(library, pin_models, path):
    case = cases.parse(path)
    for edge in load.EDGES:
        given = load.driver_model(case, TT, edge, SLEW, library, pin_models)
        turned = load.driver_model(reversed_pins(case), TT, edge, SLEW, library, pin_models)
        assert turned.pin_sum == pytest.approx(given.pin_sum, rel=1e-12)
        assert turned.moments == pytest.approx(given.moments, rel=1e-12)
        assert turned.capacitance == pytest.approx(given.capacitance, rel=1e-9)
        assert turned.delay == pytest.approx(given.delay, rel=1e-9)


def test_load_just_past_max_capacitance_is_an_electrical_violation(tmp_path, pin_models):
    case = cases.parse(DEFAULT)
    total = load.pin_sum(case, TT, "fall", liberty.read_library(write(tmp_path)))

    # max_capacitance is written as the largest external load plus the lesser Z capacitance (rise here)
    shift = WRITTEN["ebufn_1"]["Z"][0] * PF

    def limited(maximum):
        folder = tmp_path / f"{maximum:.6e}"
        folder.mkdir()
        return liberty.read_library(write(folder, max_load=maximum - shift))

    with pytest.raises(load.LoadError, match="past its max_capacitance of .*; an electrical violation") as error:
        load.driver_model(case, TT, "fall", SLEW, limited(total - 0.01 * FF), pin_models)
    assert one_line(error).startswith("default/tt_025C_1v80/Z fall: d0 (ebufn_1) drives ")
    assert load.driver_model(case, TT, "fall", SLEW, limited(total + 0.01 * FF), pin_models).pin_sum == total


# missing or garbled inputs

def garbled_models(pin_models, change):
    found = copy.deepcopy(pin_models)
    change(found)
    return found


def set_entry(key, value, pin="Z", state="A=1", cell="sky130_fd_sc_hd__ebufn_1"):
    def change(found):
        found["cells"][cell][pin][state]["rise"][key] = value
    return change


@pytest.mark.parametrize("change, error, match", [
    (lambda found: found["cells"].pop("sky130_fd_sc_hd__ebufn_1"), ModelError, "hold no ebufn_1"),
    (lambda found: found["cells"]["sky130_fd_sc_hd__ebufn_1"]["Z"].pop("A=1"), ModelError, "no fit of ebufn_1 pin Z"),
    (lambda found: found["cells"]["sky130_fd_sc_hd__ebufn_1"].pop("A"), ModelError, "no fit of ebufn_1 pin A"),
    (lambda found: found.update(corner="ss_125C_1v60"), ModelError, "models are of hd ss_125C_1v60"),
    (set_entry("tau", "fast"), ModelError, "has tau 'fast'"),
    (set_entry("tau", -1e-9), ModelError, "has tau -1e-09"),
    (set_entry("ca", None), load.LoadError, "has ca None"),
    (set_entry("ca", -1e-15), load.LoadError, "has ca -1e-15"),
    (set_entry("cb", math.inf), load.LoadError, "has cb inf"),
    (set_entry("cb", True), load.LoadError, "has cb True"),
], ids=["cell", "state", "pin", "corner", "tau text", "tau negative", "ca missing", "ca negative", "cb infinite",
        "cb boolean"])
def test_a_missing_or_garbled_model_fails(library, pin_models, change, error, match):
    case = cases.parse(DEFAULT)
    with pytest.raises(error, match=match) as caught:
        load.driver_model(case, TT, "rise", SLEW, library, garbled_models(pin_models, change))
    assert one_line(caught).startswith("default/tt_025C_1v80/Z rise")


def test_a_library_without_the_enable_table_fails(tmp_path, pin_models):
    path = write(tmp_path, omit={("sky130_fd_sc_hd__ebufn_1", TT, "three_state_enable")})
    with pytest.raises(load.LoadError, match="ebufn_1 has no three_state_enable cell_rise table from TE_B") as error:
        load.driver_model(cases.parse(DEFAULT), TT, "rise", SLEW, liberty.read_library(path), pin_models)
    one_line(error)


def without_capacitance(library, cell, pin):
    found = copy.deepcopy(library)
    found[cell][pin].capacitance = {"rise": None, "fall": None}
    return found


@pytest.mark.parametrize("change, match", [
    (lambda found: without_capacitance(found, "sky130_fd_sc_hd__ebufn_1", "Z"), "pin Z has rise capacitance None"),
    (lambda found: without_capacitance(found, "sky130_fd_sc_hd__ebufn_1", "A"), "pin A has rise capacitance None"),
    (lambda found: {name: pins for name, pins in found.items() if "einvp" in name}, "holds no sky130_fd_sc_hd__ebufn_1"),
    (lambda found: {**found, "sky130_fd_sc_hd__ebufn_1": {"A": found["sky130_fd_sc_hd__ebufn_1"]["A"]}},
     "ebufn_1 has no pin Z"),
], ids=["Z capacitance", "A capacitance", "cell", "pin"])
def test_a_library_without_a_pin_value_fails(library, pin_models, change, match):
    with pytest.raises(load.LoadError, match=match) as error:
        load.driver_model(cases.parse(DEFAULT), TT, "rise", SLEW, change(library), pin_models)
    one_line(error)


def test_a_garbled_table_in_the_library_file_fails(tmp_path, library_path):
    text = library_path.read_text()
    start = text.index("cell_rise")
    values = text.index("values", start)
    path = tmp_path / f"{TT}.lib"
    path.write_text(text[:values] + text[values:].replace('"', '"x', 1))
    with pytest.raises(LibertyError, match="is not a list of numbers") as error:
        liberty.read_library(path, corner=TT)
    one_line(error)


def test_unknown_edge_fails(library, pin_models):
    with pytest.raises(load.LoadError, match="edge 'high' must be rise or fall"):
        load.driver_model(cases.parse(DEFAULT), TT, "high", SLEW, library, pin_models)
