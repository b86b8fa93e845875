import copy
import dataclasses
import json
import math

import pytest

from bus_decks import TT, four_drivers
from hover_bus import cells as cellmod
from hover_bus.bus import models, reference
from hover_bus.bus.branch import BranchError
from hover_bus.bus.models import ModelError
from hover_bus.files import write_json
from pin_models import FF, NS, PS, branch_for, fitted, model_set, release_values
from synthetic import synthetic

EBUFN = "sky130_fd_sc_hd__ebufn_1"
EINVP = "sky130_fd_sc_hd__einvp_2"


# fits of a result

def test_every_pin_state_and_edge_gets_back_its_branch():
    pins, skipped, _ = models.cell_fits(fitted("einvp_2"))
    assert skipped == {}
    assert sorted(pins) == ["A", "TE", "Z"]
    assert sorted(pins["TE"]) == ["A=0", "A=1"] and list(pins["A"]) == ["TE=1"]
    for pin, states in pins.items():
        for state, edges in states.items():
            assert sorted(edges) == ["fall", "rise"]
            for edge, entry in edges.items():
                known = branch_for("einvp_2", pin, state, edge)
                assert entry["ca"] == pytest.approx(known.ca, rel=1e-6), (pin, state, edge)
                assert entry["tau"] == pytest.approx(known.tau, rel=1e-6), (pin, state, edge)
                assert entry["total"] == pytest.approx(known.total, rel=1e-12)
                assert entry["rb"] == pytest.approx(known.tau / known.cb, rel=1e-6)
                assert entry["worst_residual"] < 1e-6 * FF
                assert len(entry["ramps"]) == len(entry["charges"]) == len(entry["residuals"]) == 7


def test_a_result_without_the_new_keys_fits_nothing_and_says_why():
    pins, skipped, _ = models.cell_fits(synthetic("ebufn_1"))
    assert pins == {}
    assert skipped == {"Z": models.NO_Z_STATIC, "A": models.NO_PIN_CHARGES, "TE_B": models.NO_PIN_CHARGES}
    result = fitted()
    del result["pin_ramps"], result["pin_static"]
    pins, skipped, _ = models.cell_fits(result)
    assert list(pins) == ["Z"] and sorted(skipped) == ["A", "TE_B"]


def garble(path, value):
    def change(result):
        *parents, last = path
        for key in parents:
            result = result[key]
        if value is KeyError:
            del result[last]
        else:
            result[last] = value
    return change


@pytest.mark.parametrize("change, message", [
    (garble(["z_ramps"], KeyError), "hd/ebufn_1/tt_025C_1v80/Z: the ramp tables is None, not a table"),
    (garble(["z_ramps"], []), "the ramp tables is [], not a table"),
    (garble(["z_static", "A=1"], KeyError), "ramp tables of states A=0, A=1 but quasi-static charges of A=0"),
    (garble(["z_ramps", "A=1", "fall"], KeyError), "hd/ebufn_1/tt_025C_1v80/Z/A=1/fall: no ramp table"),
    (garble(["z_static", "A=0", "rise"], KeyError), "Z/A=0/rise: no quasi-static threshold charge (None)"),
    (garble(["z_static", "A=0", "rise", "threshold"], KeyError), "Z/A=0/rise: no quasi-static threshold charge"),
    (garble(["z_ramps", "A=0", "rise", 3], {"ramp": 1e-10}), "has no ramp and threshold"),
    (garble(["z_ramps", "A=0", "rise"], "garbled"), "the ramp table is 'garbled', not a list of points"),
    (garble(["z_ramps", "A=0", "rise", 3, "threshold"], None), "Z/A=0/rise: charges holds None"),
    (garble(["z_static", "A=1", "fall", "threshold"], math.nan), "Z/A=1/fall: quasi-static charge nan"),
    (garble(["z_static", "A=1", "fall", "threshold"], "3e-15"), "quasi-static charge '3e-15'"),
    (garble(["pin_static"], KeyError), "holds pin_ramps but no pin_static"),
    (garble(["pin_ramps"], KeyError), "holds pin_static but no pin_ramps"),
    (garble(["pin_ramps", "TE_B"], KeyError), "pin_ramps and pin_static must both hold input TE_B"),
    (garble(["pin_static", "A", "TE_B=0", "fall"], KeyError), "A/TE_B=0/fall: no quasi-static threshold charge"),
    (garble(["pin_ramps", "A", "TE_B=0", "rise", 0, "ramp"], -3e-11), "A/TE_B=0/rise: ramps holds -3e-11"),
])
def test_a_missing_or_garbled_table_or_quasi_static_value_fails(change, message):
    result = fitted()
    change(result)
    with pytest.raises((ModelError, BranchError)) as caught:
        models.cell_fits(result)
    assert message in str(caught.value)
    assert str(caught.value).startswith("hd/ebufn_1/tt_025C_1v80")


def test_a_fit_that_misses_leaves_its_pin_alone_out_and_names_it():
    result = fitted()
    rows = result["pin_ramps"]["TE_B"]["A=1"]["fall"]
    rows[2]["threshold"] += 0.5 * FF
    pins, _, misses = models.cell_fits(result)
    assert sorted(pins) == ["A", "Z"]
    assert list(misses) == ["TE_B"]
    assert misses["TE_B"].startswith("hd/ebufn_1/tt_025C_1v80/TE_B/A=1/fall: fit residual ")


def test_a_model_file_lists_the_pins_it_leaves_out():
    good, bad = fitted(), fitted()
    bad["pin_ramps"]["A"]["TE_B=0"]["rise"][0]["threshold"] += 0.5 * FF
    release = {"sky130_fd_sc_hd__ebufn_1": {}}
    assert models.build("hd", "tt_025C_1v80", [good], release)["left_out"] == {}
    data = models.build("hd", "tt_025C_1v80", [bad], release)
    assert list(data["left_out"]["sky130_fd_sc_hd__ebufn_1"]) == ["A"]
    assert "A" not in data["cells"]["sky130_fd_sc_hd__ebufn_1"]


# release charge

def test_release_runs_start_from_the_a_that_drives_the_starting_rail():
    ebufn = cellmod.cell("hd", "ebufn_1")
    einvp = cellmod.cell("hd", "einvp_2")
    assert models.release_plan(ebufn) == [("rise", 0, 0), ("rise", 0, 1), ("fall", 1, 0), ("fall", 1, 1)]
    assert models.release_plan(einvp) == [("rise", 1, 0), ("rise", 1, 1), ("fall", 0, 0), ("fall", 0, 1)]
    for edge, a_hold, a_after in models.release_plan(einvp):
        reference.release_job("hd", "einvp_2", TT, edge, a_hold, a_after)


def test_release_record_keeps_the_curve_and_the_settled_point():
    settled = models.release_record(release_values(1 * FF, tau=1 * NS))
    assert settled["settled"] is True
    assert settled["time"] == pytest.approx(8 * NS, rel=1e-9)
    assert settled["charge"] == pytest.approx(1 * FF * (1 - math.exp(-8)), rel=1e-9)
    assert len(settled["curve"]) == reference.RELEASE_POINTS
    assert settled["curve"][0] == [pytest.approx(1 * NS, rel=1e-9), pytest.approx(1 * FF * (1 - math.exp(-1)), rel=1e-9)]

    drifting = models.release_record(release_values(1 * FF, tau=300 * NS))
    assert (drifting["settled"], drifting["charge"], drifting["time"]) == (False, None, None)
    assert drifting["curve"][-1][1] == pytest.approx(1 * FF * (1 - math.exp(-256 / 300)), rel=1e-9)


@pytest.mark.parametrize("change", [lambda values: values.pop("q4"), lambda values: values.update(leak=math.nan)])
def test_a_missing_or_garbled_release_output_fails(change):
    values = release_values(1 * FF)
    change(values)
    with pytest.raises(reference.BusReferenceError):
        models.release_record(values, "release")


# the model file

def test_model_file_holds_fits_ranges_residuals_and_releases():
    data = model_set()
    assert data["generator"].startswith("hover-bus lib (hover_bus.bus.models); generated")
    assert (data["kit"], data["corner"]) == ("hd", TT)
    assert data["ranges"] == {"ca": {"least": 0.0, "most": "total"}, "tau": {"least": 1e-12, "most": 1e-6}}
    assert data["residual_limit"] == {"fraction": 0.05, "floor": 0.2e-15}
    assert data["fitted"] == {EBUFN: ["A", "TE_B", "Z"], EINVP: ["A", "TE", "Z"]}
    assert data["not_fitted"] == {}
    assert sorted(data["release"][EINVP]["rise"]) == ["A 1->0", "A 1->1"]
    assert data["release"][EBUFN]["fall"]["A 1->0"]["settled"] is True
    json.dumps(data)


def test_worst_residual_of_the_file_is_the_largest_in_either_order():
    def with_bump(bumped):
        results = []
        for short in ("ebufn_1", "einvp_2"):
            result = fitted(short)
            if short == bumped:
                result["z_ramps"]["A=1"]["rise"][3]["threshold"] += 0.1 * FF
            else:
                result["z_ramps"]["A=0"]["fall"][3]["threshold"] += 0.05 * FF
            results.append(result)
        release = {result["cell"]: {} for result in results}
        return models.build("hd", TT, results, release)["worst"]

    for bumped, cell, other in (("ebufn_1", EBUFN, EINVP), ("einvp_2", EINVP, EBUFN)):
        worst = with_bump(bumped)
        assert (worst["cell"], worst["pin"], worst["state"], worst["edge"]) == (cell, "Z", "A=1", "rise")
        assert 0.05 * FF < worst["residual"] < 0.1 * FF


def test_model_file_refuses_a_result_of_another_corner_or_without_release():
    with pytest.raises(ModelError, match="characterised for hd ss_125C_1v60, not hd tt_025C_1v80"):
        models.build("hd", TT, [fitted("ebufn_1", "ss_125C_1v60")], {EBUFN: {}})
    with pytest.raises(ModelError, match="no release charge of sky130_fd_sc_hd__ebufn_1"):
        models.build("hd", TT, [fitted("ebufn_1")], {})


def test_read_models_checks_the_file(tmp_path):
    path = tmp_path / f"{TT}.bus.json"
    with pytest.raises(ModelError, match="is missing; hover-bus lib writes it"):
        models.read_models(path)
    path.write_text("{")
    with pytest.raises(ModelError, match="is not JSON"):
        models.read_models(path)
    data = model_set()
    write_json(path, {**data, "generator": "by hand"})
    with pytest.raises(ModelError, match="is not a model file"):
        models.read_models(path)
    write_json(path, data)
    with pytest.raises(ModelError, match="models of corner 'tt_025C_1v80', expected 'ss_125C_1v60'"):
        models.read_models(path, "hd", "ss_125C_1v60")
    write_json(path, {**data, "release": None})
    with pytest.raises(ModelError, match="release is None, not a table"):
        models.read_models(path)
    write_json(path, data)
    assert models.read_models(path, "hd", TT)["cells"].keys() == data["cells"].keys()


# settle time

def test_net_pins_take_the_states_of_the_settle():
    # left enables, right holds; einvp_2 inverts, so left's A is 0 for a rising Z
    pins = models.net_pins(four_drivers(), "rise")
    assert pins == [
        ("enabling", "left", "einvp_2", "Z", "A=0"),
        ("disabled", "second", "ebufn_1", "Z", "A=1"),
        ("disabled", "third", "einvp_2", "Z", "A=0"),
        ("holder", "right", "einvp_2", "Z", "A=1"),
        ("receiver", "middle", "ebufn_1", "A", "TE_B=0"),
        ("receiver", "end", "ebufn_1", "A", "TE_B=0"),
    ]
    assert models.net_pins(four_drivers(), "fall") == [
        ("enabling", "left", "einvp_2", "Z", "A=1"),
        ("disabled", "second", "ebufn_1", "Z", "A=1"),
        ("disabled", "third", "einvp_2", "Z", "A=0"),
        ("holder", "right", "einvp_2", "Z", "A=1"),
        ("receiver", "middle", "ebufn_1", "A", "TE_B=0"),
        ("receiver", "end", "ebufn_1", "A", "TE_B=0"),
    ]
    assert models.receiver_state(cellmod.cell("hd", "einvp_2"), "TE") == "A=0"
    assert models.receiver_state(cellmod.cell("hd", "einvp_2"), "A") == "TE=1"


def test_settle_time_is_five_largest_time_constants_over_the_net():
    # the slowest made-up branch on the net is einvp_2's Z at A=1 rising (7.5 ns), the holder at its case A
    assert models.settle_time(four_drivers(), TT, model_set()) == pytest.approx(5 * 7.5 * NS, rel=1e-6)


def with_tau(data, cell, pin, state, edge, tau):
    data = copy.deepcopy(data)
    data["cells"][cell][pin][state][edge]["tau"] = tau
    return data


def third_ebufn():
    # einvp_2's Z at A=0 then belongs to the enabling driver alone on a rising edge
    case = four_drivers()
    third = dataclasses.replace(case.drivers[2], cell="ebufn_1")
    return dataclasses.replace(case, drivers=(*case.drivers[:2], third, case.drivers[3]))


@pytest.mark.parametrize("make, cell, pin, state, edge", [
    (third_ebufn, EINVP, "Z", "A=0", "rise"),
    (four_drivers, EBUFN, "Z", "A=1", "fall"),
    (four_drivers, EINVP, "Z", "A=1", "rise"),
    (four_drivers, EBUFN, "A", "TE_B=0", "rise"),
], ids=["enabling at the A of its edge", "disabled", "holder at its case A", "receiver"])
def test_each_pin_of_the_net_can_set_the_settle_time(make, cell, pin, state, edge):
    slow = with_tau(model_set(), cell, pin, state, edge, 12 * NS)
    assert models.settle_time(make(), TT, slow) == pytest.approx(60 * NS, rel=1e-9)
    # the other way round: a slower pin elsewhere sets it
    slower = with_tau(slow, EBUFN, "A", "TE_B=0", "fall", 13 * NS)
    assert models.settle_time(make(), TT, slower) == pytest.approx(65 * NS, rel=1e-9)


def test_a_pin_off_the_net_or_at_another_state_does_not_count():
    # einvp_2's TE is on no net of the case, and A=1 of ebufn_1's A pin is not the receivers' state
    data = with_tau(model_set(), EINVP, "TE", "A=1", "rise", 100 * NS)
    assert models.settle_time(four_drivers(), TT, data) == pytest.approx(37.5 * NS, rel=1e-6)


def test_settle_time_is_at_least_1_ns():
    data = model_set()
    for pins in data["cells"].values():
        for states in pins.values():
            for edges in states.values():
                for entry in edges.values():
                    entry["tau"] = 0.19 * NS
    assert models.settle_time(four_drivers(), TT, data) == pytest.approx(1 * NS, rel=1e-12)
    with_tau_set = with_tau(data, EINVP, "Z", "A=1", "rise", 0.21 * NS)
    assert models.settle_time(four_drivers(), TT, with_tau_set) == pytest.approx(1.05 * NS, rel=1e-9)


def test_settle_time_fails_on_a_missing_or_garbled_model():
    data = model_set()
    del data["cells"][EBUFN]["A"]
    data["not_fitted"][EBUFN] = {"A": models.NO_PIN_CHARGES}
    with pytest.raises(ModelError, match=r"^four_drivers/tt_025C_1v80/middle: the models of tt_025C_1v80 hold no fit "
                                         r"of ebufn_1 pin A at TE_B=0, Z fall; the characterisation result holds no"):
        models.settle_time(four_drivers(), TT, data)
    data = model_set()
    del data["cells"][EINVP]
    with pytest.raises(ModelError, match="hold no einvp_2"):
        models.settle_time(four_drivers(), TT, data)
    for value in (None, math.nan, -1e-9, True):
        with pytest.raises(ModelError, match="has tau"):
            models.settle_time(four_drivers(), TT, with_tau(model_set(), EBUFN, "Z", "A=1", "fall", value))
    with pytest.raises(ModelError, match="the models are of hd ss_125C_1v60, not hd tt_025C_1v80"):
        models.settle_time(four_drivers(), TT, model_set("ss_125C_1v60"))


# the full-bus deck takes the settle time

def enable_start(deck):
    line = next(line for line in deck.splitlines() if line.startswith("ven_d1 "))
    return float(line.split()[5].rstrip("n")) * NS


@pytest.mark.parametrize("case_settle, model_settle, used", [
    (5 * NS, 37.5 * NS, 37.5 * NS), (40 * NS, 37.5 * NS, 40 * NS)])
def test_the_full_bus_run_settles_for_the_larger_of_the_case_and_the_models(case_settle, model_settle, used):
    from bus_decks import SLEW, ladder
    case = dataclasses.replace(four_drivers(), settle=case_settle)
    job = reference.full_bus_job(case, TT, "rise", SLEW, network=ladder(case), settle=model_settle)
    assert enable_start(job.deck) == pytest.approx(reference.MOVED + used, rel=1e-9)
    plain = reference.full_bus_job(case, TT, "rise", SLEW, network=ladder(case))
    assert enable_start(plain.deck) == pytest.approx(reference.MOVED + case_settle, rel=1e-9)


@pytest.mark.parametrize("settle", [0.5 * NS, math.nan, -1.0, "5n", True])
def test_a_bad_settle_time_fails(settle):
    from bus_decks import SLEW, ladder
    case = four_drivers()
    with pytest.raises(reference.BusReferenceError, match="settle time .* must be a number of at least 1e-09 s"):
        reference.full_bus_job(case, TT, "rise", SLEW, network=ladder(case), settle=settle)


def test_a_pin_model_left_out_names_its_miss():
    bad = fitted()
    bad["pin_ramps"]["A"]["TE_B=0"]["rise"][0]["threshold"] += 0.5 * FF
    data = models.build("hd", "tt_025C_1v80", [bad], {"sky130_fd_sc_hd__ebufn_1": {}})
    with pytest.raises(models.ModelLeftOut, match="leave ebufn_1 pin A out, because its fit missed") as caught:
        models.pin_model(data, "hd", "ebufn_1", "A", "TE_B=0", "rise", "case")
    assert (caught.value.cell, caught.value.corner, caught.value.pin) == ("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80", "A")
    assert models.pin_model(data, "hd", "ebufn_1", "TE_B", "A=0", "rise", "case")["tau"] > 0
