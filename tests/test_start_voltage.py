import dataclasses
import math
from types import SimpleNamespace
from pathlib import Path

import pytest

from bus_decks import SLEW, TT, ladder, four_drivers, one_driver
from hover_bus import cells as cellmod
from hover_bus.bus import models, reference
from hover_bus.checks import start_voltage
from hover_bus.checks.start_voltage import StartError
from pin_models import FF, NS, branch_for, model_set, release_charge
from test_bus_cases import PENDING, write_libraries

ROOT = Path(__file__).resolve().parents[1]
MV = 1e-3
EINVP = "sky130_fd_sc_hd__einvp_2"


# the bound

def check(rail, measured, error, capacitance=20 * FF):
    """start_check with the measured offset and the error of the predicted one given in V."""
    return start_voltage.start_check(rail + measured, rail, (measured + error) * capacitance, capacitance, "case")


@pytest.mark.parametrize("rail", [0.0, 1.8])
@pytest.mark.parametrize("measured, bound", [(40 * MV, 4 * MV), (-40 * MV, 4 * MV), (5 * MV, 2 * MV),
                                             (-5 * MV, 2 * MV)], ids=["10% above", "10% below", "2 mV above",
                                                                      "2 mV below"])
def test_start_voltage_just_inside_and_just_past_the_bound(rail, measured, bound):
    for sign in (1, -1):
        inside = check(rail, measured, sign * 0.995 * bound)
        assert inside["passed"], (sign, inside)
        assert inside["bound"] == pytest.approx(bound, rel=1e-9)
        assert inside["measured"] == pytest.approx(measured, rel=1e-9)
        assert inside["error"] == pytest.approx(sign * 0.995 * bound, rel=1e-6)
        assert not check(rail, measured, sign * 1.005 * bound)["passed"], sign


def test_the_bound_turns_from_the_floor_to_the_fraction_at_20_mV():
    assert check(0.0, 19 * MV, 0)["bound"] == pytest.approx(2 * MV, rel=1e-12)
    assert check(0.0, 21 * MV, 0)["bound"] == pytest.approx(2.1 * MV, rel=1e-9)


def test_predicted_offset_is_the_charge_over_the_capacitance():
    row = start_voltage.start_check(1.81, 1.8, 0.25 * FF, 25 * FF)
    assert row["predicted"] == pytest.approx(10 * MV, rel=1e-12)
    assert row["measured"] == pytest.approx(10 * MV, rel=1e-9)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [None, math.nan, math.inf, True, "0.9"])
def test_a_missing_value_fails(position, value):
    numbers = [0.01, 0.0, 0.2 * FF, 20 * FF]
    numbers[position] = value
    with pytest.raises(StartError, match=r"^default/tt_025C_1v80/Z rise: .* is .*, not a number$"):
        start_voltage.start_check(*numbers, label="default/tt_025C_1v80/Z rise")


@pytest.mark.parametrize("capacitance", [0.0, -20 * FF])
def test_a_net_capacitance_that_is_not_positive_fails(capacitance):
    with pytest.raises(StartError, match="the net capacitance is .* F, not positive"):
        start_voltage.start_check(0.01, 0.0, 0.2 * FF, capacitance)


# release charge at the settle time

CURVE = [[1 * NS, 1 * FF], [2 * NS, 2 * FF], [4 * NS, 2.5 * FF]]


def test_release_charge_is_read_straight_between_the_curve_points():
    assert start_voltage.release_at(CURVE, 1.5 * NS) == pytest.approx(1.5 * FF, rel=1e-12)
    assert start_voltage.release_at(CURVE, 3 * NS) == pytest.approx(2.25 * FF, rel=1e-12)
    assert start_voltage.release_at(CURVE, 1 * NS) == pytest.approx(1 * FF, rel=1e-12)
    assert start_voltage.release_at(CURVE, 4 * NS) == pytest.approx(2.5 * FF, rel=1e-12)


@pytest.mark.parametrize("curve, time, message", [
    (CURVE, 0.9 * NS, "runs from 1 to 4 ns after the A move, so it gives no charge at 0.9 ns"),
    (CURVE, 4.1 * NS, "gives no charge at 4.1 ns"),
    (None, 2 * NS, "the release curve is None"),
    (CURVE[:1], 2 * NS, "not a list of points"),
    ([CURVE[0], CURVE[0]], 1 * NS, "times do not increase"),
    ([CURVE[0], [2 * NS, math.nan]], 1.5 * NS, "a release curve charge is nan"),
    ([CURVE[0], [2 * NS, 1 * FF, 0]], 1.5 * NS, "is not a time and a charge"),
])
def test_a_release_curve_that_cannot_give_the_charge_fails(curve, time, message):
    with pytest.raises(StartError) as caught:
        start_voltage.release_at(curve, time, "release")
    assert str(caught.value).startswith("release: ") and message in str(caught.value)


# the net

def test_net_capacitance_is_the_wire_and_every_pins_total():
    case = four_drivers()
    network = ladder(case)
    wanted = network.total_capacitance + sum(
        branch_for(short, pin, state, "rise").total for _, _, short, pin, state in models.net_pins(case, "rise"))
    found = start_voltage.net_capacitance(case, TT, "rise", model_set(), network)
    assert found == pytest.approx(wanted, rel=1e-12)
    # the enabling driver counts at the A of its coming edge
    assert models.net_pins(case, "rise")[0][4] == "A=0"


def test_the_holder_release_runs_from_the_rail_to_its_case_a():
    # the holder is einvp_2 at case A 1; A 1 drives Z low, the start of a rising edge
    data = model_set()
    rise = start_voltage.holder_release(four_drivers(), TT, "rise", data)
    assert rise is data["release"][EINVP]["rise"]["A 1->1"]
    assert start_voltage.holder_release(four_drivers(), TT, "fall", data) is data["release"][EINVP]["fall"]["A 0->1"]
    del data["release"][EINVP]["fall"]
    with pytest.raises(StartError, match="hold no release charge of einvp_2 for Z fall, A 0->1"):
        start_voltage.holder_release(four_drivers(), TT, "fall", data)


def test_plan_settles_for_the_models_and_reads_the_charge_there():
    case = four_drivers()
    plans = start_voltage.plan(case, TT, model_set(), ladder(case))
    assert [item["edge"] for item in plans] == ["rise", "fall"]
    for item in plans:
        assert item["settle"] == pytest.approx(37.5 * NS, rel=1e-6)
        ramp = next(line for line in item["job"].deck.splitlines() if line.startswith("ven_d1 "))
        assert float(ramp.split()[5].rstrip("n")) * NS == pytest.approx(reference.MOVED + 37.5 * NS, rel=1e-6)
        charge = release_charge("einvp_2", item["edge"], 1)
        assert item["charge"] == pytest.approx(charge * (1 - math.exp(-37.5 / 2)), rel=1e-6)
    assert plans[0]["rail"] == 0.0 and plans[1]["rail"] == 1.8
    longer = dataclasses.replace(case, settle=50 * NS)
    assert start_voltage.plan(longer, TT, model_set(), ladder(case))[0]["settle"] == pytest.approx(50 * NS)


def test_plan_runs_both_edges_of_a_case_that_names_one():
    # the slowest pin of the rising edge is the holder's 7.5 ns, and the falling edge's is 0.5 ns
    case = four_drivers()
    one = dataclasses.replace(case, enable=dataclasses.replace(case.enable, edges=("fall",)))
    assert models.settle_time(one, TT, model_set()) == pytest.approx(2.5 * NS, rel=1e-6)
    plans = start_voltage.plan(one, TT, model_set(), ladder(case))
    assert [item["edge"] for item in plans] == ["rise", "fall"]
    assert all(item["settle"] == pytest.approx(37.5 * NS, rel=1e-6) for item in plans)


def test_a_case_without_a_driver_holder_has_no_start_check():
    with pytest.raises(StartError, match="one_driver: the case has no driver holder"):
        start_voltage.plan(one_driver(), TT, model_set(("ebufn_1",)), ladder(one_driver()))


class FakePool:
    """Prints a start voltage of the rail plus the offset given for each edge."""

    def __init__(self, offsets):
        self.offsets = offsets

    def run(self, jobs):
        found = []
        for job in jobs:
            case = four_drivers()
            edge = "rise" if "/Z rise/" in job.label else "fall"
            values = {name: 1e-10 for name in reference.full_bus_names(case)}
            values.update(start=(0.0 if edge == "rise" else 1.8) + self.offsets[edge], drift=0.1 * MV, fine_end=1.0)
            found.append(values)
        return found


def test_rows_compare_the_run_with_the_prediction():
    case = four_drivers()
    plans = start_voltage.plan(case, TT, model_set(), ladder(case))
    predicted = {item["edge"]: item["charge"] / item["capacitance"] for item in plans}
    rows = start_voltage.run(FakePool({"rise": predicted["rise"] * 1.05, "fall": predicted["fall"] + 2.5 * MV}), plans)
    by_edge = {row["edge"]: row for row in rows}
    assert by_edge["rise"]["passed"] and not by_edge["fall"]["passed"]
    assert by_edge["rise"]["settle"] == pytest.approx(37.5 * NS, rel=1e-6)
    text = start_voltage.table(rows)
    lines = text.splitlines()
    assert lines[0].split()[:6] == ["case", "corner", "edge", "settle", "release", "net"]
    assert lines[1].split()[:4] == ["ns", "fC", "fF", "mV"]
    assert lines[2].startswith("four_drivers     tt_025C_1v80  rise   37.50") and lines[2].endswith("pass")
    assert lines[3].startswith("four_drivers     tt_025C_1v80  fall") and lines[3].endswith("MISS")
    assert lines[-1].startswith("bound: 10% of the measured offset or 2 mV")


def test_committed_cases_with_a_driver_holder(tmp_path):
    libraries = write_libraries(tmp_path / "lib")
    found = start_voltage.committed("hd", library_dir=libraries, pending=PENDING)
    names = [case.name for case in found]
    assert "default" in names and "one_driver" not in names and "met2_long" not in names
    assert all(case.enable.holder for case in found)
    empty = tmp_path / "none"
    empty.mkdir()
    with pytest.raises(StartError, match="holds no case of hd with a driver holder"):
        start_voltage.committed("hd", empty, libraries, PENDING)


def test_a_check_that_cannot_run_fails_in_one_line(tmp_path, capsys):
    assert start_voltage.main(["--kit", "nokit"]) == 2
    assert capsys.readouterr().err == "hover-bus: unknown kit 'nokit'; known: hd, hdll\n"
    assert start_voltage.main(["--kit", "hd", "-j", "1", "--models", str(tmp_path)]) == 2
    error = [line for line in capsys.readouterr().err.splitlines() if not line.startswith("ngspice workers: ")]
    assert len(error) == 1 and error[0].startswith("hover-bus: "), error


def test_pending_rows_of_the_start_check_are_read_by_case_corner_and_edge(tmp_path):
    path = tmp_path / "pending"
    path.write_text("hover-bus:start_voltage:einvp_ss/ss_125C_1v60/rise  offset 2.9 mV off\n"
                    "hover-bus:start_voltage:default/tt_025C_1v80  no edge, not a start-check row\n")
    assert start_voltage.listed_rows(path) == {("einvp_ss", "ss_125C_1v60", "rise")}


def test_a_case_held_back_by_a_left_out_pin_model_is_set_aside(monkeypatch):
    case = SimpleNamespace(name="x", kit="hd", corners=("tt_025C_1v80", "ss_125C_1v60"))

    def plan(case, corner, model_file):
        if corner == "ss_125C_1v60":
            raise models.ModelLeftOut("left out", "cell", corner, "A")
        return []

    monkeypatch.setattr(start_voltage, "plan", plan)
    monkeypatch.setattr(models, "read_models", lambda path, kit, corner: {})
    monkeypatch.setattr(start_voltage, "run", lambda pool, plans: [])
    held = []
    assert start_voltage.check_cases(None, [case], held=held) == []
    assert [(name, corner, problem.pin) for name, corner, problem in held] == [("x", "ss_125C_1v60", "A")]
    with pytest.raises(models.ModelLeftOut):
        start_voltage.check_cases(None, [case])
