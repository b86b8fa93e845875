import copy
import json
import math

import pytest

from hover_bus import characterise, cli, layout
from hover_bus.errors import PREFIX
from synthetic import BranchPool

CORNER = "tt_025C_1v80"
GRID = layout.grid("hd", CORNER, "ebufn_1")


def good():
    return json.loads(GRID.read_text())


def write(folder, data):
    path = folder / "ebufn_1.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def table(data, timing, edge):
    return next(entry for entry in data["tables"] if entry["timing_type"] == timing and entry["edge"] == edge)


def test_committed_grid_is_read_in_seconds_and_farads():
    grid = characterise.read_grid(GRID, cell="sky130_fd_sc_hd__ebufn_1", corner=CORNER)
    first = table(grid, "combinational", "rise")
    # 10 ps and 0.5 fF; a slip of ns and ps or pF and fF would be off by 1000
    assert first["slews"][0] == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert first["loads_ext"][0] == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    assert grid["max_load_ext"] == pytest.approx(good()["max_load_ext"] * 1e-12, rel=1e-12, abs=0)


def test_grid_round_trip():
    grid = characterise.read_grid(GRID)
    result = {**grid, "tables": grid["tables"]}
    again = characterise.grid_of(result)
    for entry, original in zip(again["tables"], good()["tables"]):
        assert entry["slews"] == pytest.approx(original["slews"], rel=1e-12, abs=0)
        assert entry["loads_ext"] == pytest.approx(original["loads_ext"], rel=1e-12, abs=0)


def bad(change):
    data = good()
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: table(data, "combinational", "rise")["slews"].__setitem__(0, -0.01),
     "table combinational/rise: axis slews starts at -0.01"),
    (lambda data: table(data, "three_state_disable", "fall")["slews"].__setitem__(0, -0.01),
     "table three_state_disable/fall: axis slews starts at -0.01"),
    (lambda data: table(data, "three_state_enable", "fall")["slews"].__setitem__(0, 0.0),
     "table three_state_enable/fall: axis slews starts at 0"),
    (lambda data: table(data, "combinational", "fall")["slews"].reverse(),
     "table combinational/fall: axis slews does not increase"),
    (lambda data: table(data, "three_state_enable", "rise")["loads_ext"].__setitem__(1, 0.0005),
     "table three_state_enable/rise: axis loads_ext does not increase"),
    (lambda data: table(data, "combinational", "rise")["loads_ext"].__setitem__(0, "0.0005"),
     "table combinational/rise: axis loads_ext holds '0.0005'"),
    (lambda data: table(data, "combinational", "rise").pop("loads_ext"),
     "table combinational/rise: axis loads_ext is not a list"),
    (lambda data: table(data, "combinational", "rise")["loads_ext"].append(1.0),
     "table combinational/rise: axis loads_ext reaches 1 pF, past max_load_ext"),
    (lambda data: data["tables"].pop(), "no table for three_state_disable/fall"),
    (lambda data: data["tables"].append(copy.deepcopy(data["tables"][0])), "table combinational/rise is given twice"),
    (lambda data: table(data, "combinational", "rise").__setitem__("edge", "up"), "has timing_type 'combinational' and edge 'up'"),
    (lambda data: data.__setitem__("max_load_ext", -1), "max_load_ext must be a positive number"),
    (lambda data: data.pop("tables"), "has no list of tables"),
])
def test_bad_grid_names_file_table_and_axis(tmp_path, change, message):
    path = write(tmp_path, bad(change))
    with pytest.raises(characterise.CharacteriseError) as raised:
        characterise.read_grid(path)
    assert str(path) in str(raised.value)
    assert message in str(raised.value)
    assert "\n" not in str(raised.value)


def test_garbled_missing_and_foreign_grids_fail(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="is not JSON"):
        characterise.read_grid(write(tmp_path, '{"tables": ['))
    with pytest.raises(characterise.CharacteriseError, match="is missing"):
        characterise.read_grid(tmp_path / "absent.json")
    with pytest.raises(characterise.CharacteriseError, match="grid of cell 'sky130_fd_sc_hd__ebufn_1'"):
        characterise.read_grid(GRID, cell="sky130_fd_sc_hd__einvp_2")


def test_bad_committed_grid_stops_lib_with_nothing_cached(tmp_path, monkeypatch, capsys):
    grids = tmp_path / "grids"
    (grids / "hd" / CORNER).mkdir(parents=True)
    for short in ("ebufn_1", "einvp_2"):
        (grids / "hd" / CORNER / f"{short}.json").write_text(layout.grid("hd", CORNER, short).read_text())
    broken = bad(lambda data: table(data, "three_state_disable", "rise")["slews"].__setitem__(0, -0.01))
    (grids / "hd" / CORNER / "einvp_2.json").write_text(json.dumps({**broken, "cell": "sky130_fd_sc_hd__einvp_2"}))
    monkeypatch.setattr(layout, "GRIDS", grids)
    monkeypatch.setattr(layout, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "runs")

    status = cli.main(["lib", "--corners", CORNER, "-j", "1"])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(error) == 1 and error[0].startswith(PREFIX)
    assert "einvp_2.json" in error[0] and "three_state_disable/rise" in error[0] and "slews" in error[0]
    assert not (tmp_path / "cache").exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"])
def test_committed_grid_is_written_again_as_it_stands(corner, tmp_path):
    # a refinement that converges to the same grid must leave the committed file unchanged
    for short in ("ebufn_1", "einvp_2"):
        path = layout.grid("hd", corner, short)
        grid = characterise.read_grid(path)
        again = tmp_path / f"{short}.json"
        characterise.write_json(again, characterise.grid_of({**grid, "tables": grid["tables"]}))
        assert again.read_text() == path.read_text()


# pin charges, on made-up branches

FF = 1e-15

# the enable pin's state A=0 takes more charge at the reference ramp and A=1 more under slow ramps,
# so the written value shows which ramp it was read at
BRANCHES = {
    ("A", "TE_B=0"): (1.5 * FF, 0.6 * FF, 1e-9),
    ("TE_B", "A=0"): (1.6 * FF, 0.2 * FF, 0.5e-9),
    ("TE_B", "A=1"): (1.2 * FF, 1.2 * FF, 2e-9),
    ("Z", "A=0"): (2.0 * FF, 1.0 * FF, 0.3e-9),
    ("Z", "A=1"): (2.5 * FF, 1.5 * FF, 1e-9),
}


@pytest.fixture(scope="module")
def ebufn_tt():
    return characterise.setup_for("hd", "ebufn_1", CORNER)


def charged(setup, branches=BRANCHES):
    pool = BranchPool(setup.vdd, branches)
    return pool, characterise.pin_charges(pool, setup, characterise.ramp_times(setup.header))


def swapped(branches, pin, first, second):
    return {**branches, (pin, first): branches[(pin, second)], (pin, second): branches[(pin, first)]}


def test_pin_charges_run_in_one_batch_with_every_key(ebufn_tt):
    pool, found = charged(ebufn_tt)
    assert len(pool.batches) == 1
    assert set(found) == {"charges", "slow_charges", "z_ramps", "pin_ramps", "z_static", "pin_static"}
    states = {"A": ["TE_B=0"], "TE_B": ["A=0", "A=1"]}
    for key in ("pin_ramps", "pin_static", "slow_charges"):
        assert {pin: list(found[key][pin]) for pin in found[key]} == states, key
    assert {pin: list(found["charges"][pin]) for pin in found["charges"]} == {**states, "Z": ["A=0", "A=1"]}
    assert list(found["z_ramps"]) == list(found["z_static"]) == ["A=0", "A=1"]


def test_input_pins_see_the_first_load_and_z_none(ebufn_tt):
    pool, _ = charged(ebufn_tt)
    for job in pool.batches[0]:
        loaded = "\ncload z 0 5e-16\n" in job.deck
        assert loaded == (job.label.split("/")[3] != "Z"), job.label


def test_pin_ramps_follow_the_branch_at_each_ramp_of_the_z_table(ebufn_tt):
    pool, found = charged(ebufn_tt)
    ramps = characterise.ramp_times(ebufn_tt.header)
    for edge in ("rise", "fall"):
        rows = found["pin_ramps"]["TE_B"]["A=1"][edge]
        assert [row["ramp"] for row in rows] == ramps == [row["ramp"] for row in found["z_ramps"]["A=0"][edge]]
        assert [row["threshold"] for row in rows] == pytest.approx(
            [pool.threshold("TE_B", "A=1", edge, ramp) for ramp in ramps], rel=1e-5)
    slow = found["slow_charges"]["A"]["TE_B=0"]["fall"]["threshold"]
    assert slow == pytest.approx(pool.threshold("A", "TE_B=0", "fall", 10e-9), rel=1e-5)


def test_quasi_static_charge_is_the_branch_total(ebufn_tt):
    _, found = charged(ebufn_tt)
    total = 1.2 * FF + 1.2 * FF
    record = found["pin_static"]["TE_B"]["A=1"]["rise"]
    assert set(record) == {"threshold", "whole", "ramp", "leakage"}
    assert record["threshold"] == pytest.approx(total, rel=0.01)
    assert record["leakage"] == 0.0
    z_record = found["z_static"]["A=1"]["fall"]
    assert set(z_record) == {"threshold", "whole", "ramp", "leakage", "node_starts"}
    assert z_record["threshold"] == pytest.approx(1.1 * 4.0 * FF, rel=0.01)
    assert z_record["node_starts"] == {"a_383_297": 0.3, "a_531_47": 0.3}


def reference(pool, pin, state, edge):
    return pool.threshold(pin, state, edge, characterise.REFERENCE_RAMP)


@pytest.mark.parametrize("order", ["as given", "swapped"])
def test_written_input_is_the_reference_ramp_value_largest_over_states(ebufn_tt, order):
    branches = BRANCHES if order == "as given" else swapped(BRANCHES, "TE_B", "A=0", "A=1")
    pool, found = charged(ebufn_tt, branches)
    larger, smaller = ("A=0", "A=1") if order == "as given" else ("A=1", "A=0")
    for edge in ("rise", "fall"):
        assert reference(pool, "TE_B", larger, edge) > reference(pool, "TE_B", smaller, edge)
        slow = found["slow_charges"]["TE_B"]
        assert slow[smaller][edge]["threshold"] > slow[larger][edge]["threshold"]
    result = characterise.pin_results(pool, ebufn_tt)
    assert {name: result[name] for name in found} == found
    assert result["z_reference_ramp"] == characterise.REFERENCE_RAMP == 140e-12 and result["slow_ramp"] == 10e-9
    pins = result["pins"]
    assert pins["TE_B"]["rise"] == pytest.approx(reference(pool, "TE_B", larger, "rise"), rel=1e-5)
    assert pins["TE_B"]["fall"] == pytest.approx(reference(pool, "TE_B", larger, "fall"), rel=1e-5)
    assert pins["TE_B"]["capacitance"] == pins["TE_B"]["fall"]
    assert pins["A"]["rise"] == pytest.approx(reference(pool, "A", "TE_B=0", "rise"), rel=1e-5)
    assert pins["Z"]["max"]["rise"] == pytest.approx(reference(pool, "Z", "A=1", "rise"), rel=1e-5)
    assert pins["Z"]["min"]["rise"] == pytest.approx(reference(pool, "Z", "A=0", "rise"), rel=1e-5)


def test_largest_over_states_is_taken_per_edge():
    per_state = {"A=0": {"rise": {"threshold": 2e-15}, "fall": {"threshold": 1e-15}},
                 "A=1": {"rise": {"threshold": 1e-15}, "fall": {"threshold": 3e-15}}}
    for states in (per_state, dict(reversed(per_state.items()))):
        assert characterise.pin_capacitance(states) == {"rise": 2e-15, "fall": 3e-15, "capacitance": 3e-15}


def tables_of(found):
    return {"kit": "hd", "short": "ebufn_1", **copy.deepcopy(found)}


def test_charge_tables_of_a_whole_result(ebufn_tt):
    pool, found = charged(ebufn_tt)
    tables = characterise.charge_tables(tables_of(found), "made up")
    assert list(tables) == ["A", "TE_B", "Z"]
    entry = tables["TE_B"]["A=0"]["fall"]
    assert entry["ramps"] == characterise.ramp_times(ebufn_tt.header)
    assert entry["reference"] == pytest.approx(reference(pool, "TE_B", "A=0", "fall"), rel=1e-5)
    assert entry["static"] == pytest.approx(1.1 * 1.8 * FF, rel=0.01)
    assert "slow" not in tables["Z"]["A=1"]["rise"]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("pin_ramps"), "pin_ramps has no A"),
    (lambda data: data["pin_ramps"]["TE_B"].pop("A=1"), "pin_ramps has no TE_B/A=1"),
    (lambda data: data["pin_ramps"]["A"]["TE_B=0"].update(fall=[]), "pin_ramps of A/TE_B=0/fall is not a list"),
    (lambda data: data["pin_ramps"]["A"]["TE_B=0"]["rise"][2].update(threshold="1e-15"),
     "pin_ramps of A/TE_B=0/rise: threshold is '1e-15'"),
    (lambda data: data["pin_ramps"]["A"]["TE_B=0"]["rise"][2].update(threshold=-1e-15),
     "pin_ramps of A/TE_B=0/rise: threshold is -1e-15, not a positive number"),
    (lambda data: data["pin_ramps"]["TE_B"]["A=0"]["rise"].pop(), "pin_ramps of TE_B/A=0/rise: ramps"),
    (lambda data: data["pin_static"]["TE_B"]["A=0"].pop("fall"), "pin_static has no TE_B/A=0/fall"),
    (lambda data: data["pin_static"]["TE_B"]["A=0"]["fall"].update(threshold=math.nan),
     "pin_static of TE_B/A=0/fall: threshold is nan"),
    (lambda data: data["pin_static"]["A"]["TE_B=0"]["rise"].pop("ramp"), "pin_static has no ramp"),
    (lambda data: data["pin_static"]["A"]["TE_B=0"]["rise"].update(leakage=None), "leakage is None"),
    (lambda data: data["z_static"].pop("A=1"), "z_static has no A=1"),
    (lambda data: data["z_ramps"]["A=0"]["rise"][0].pop("whole"), "z_ramps of Z/A=0/rise: whole-swing charge is None"),
    (lambda data: data["slow_charges"]["TE_B"]["A=1"]["rise"].update(threshold=0.0), "slow_charges of TE_B/A=1/rise"),
    (lambda data: data["charges"]["A"]["TE_B=0"].pop("rise"), "charges has no A/TE_B=0/rise"),
])
def test_missing_or_garbled_charge_table_fails(ebufn_tt, change, message):
    _, found = charged(ebufn_tt)
    data = tables_of(found)
    change(data)
    with pytest.raises(characterise.CharacteriseError) as raised:
        characterise.charge_tables(data, "made up")
    assert str(raised.value).startswith("made up: ")
    assert message in str(raised.value)
    assert "\n" not in str(raised.value)
