import copy
import json

import pytest

from hover_bus import characterise, cli, layout
from hover_bus.errors import PREFIX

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
