import json
import math
from pathlib import Path

import pytest

from hover_bus import cells as cellmod
from hover_bus import characterise
from hover_bus import kit as kitmod
from hover_bus import layout
from hover_bus import measure
from hover_bus.checks import enable_start
from hover_bus.checks.enable_start import EnableStartError, first_loads, gap, gaps, largest, read_pull
from hover_bus.pool import Pool

CORNER = "ss_125C_1v60"


# gap

def test_gap_is_steady_minus_pull():
    assert gap(52.8e-12, 50.0e-12) == pytest.approx(2.8e-12)
    assert gap(50.0e-12, 52.8e-12) == pytest.approx(-2.8e-12)


@pytest.mark.parametrize("steady, pull", [(None, 50e-12), (50e-12, None), (math.nan, 50e-12), (50e-12, math.inf)])
def test_gap_without_both_values_fails(steady, pull):
    with pytest.raises(EnableStartError):
        gap(steady, pull)


def test_gaps_pair_points():
    found = gaps({0.5e-15: 92.2e-12, 1.1e-15: 104.4e-12}, {1.1e-15: 92.7e-12, 0.5e-15: 80.5e-12})
    assert found[0.5e-15] == pytest.approx(11.7e-12)
    assert found[1.1e-15] == pytest.approx(11.7e-12)


@pytest.mark.parametrize("steady, pull", [
    ({0.5e-15: 90e-12, 1.1e-15: 100e-12}, {0.5e-15: 80e-12}),
    ({0.5e-15: 90e-12}, {0.5e-15: 80e-12, 1.1e-15: 100e-12}),
    ({}, {}),
])
def test_point_from_one_start_only_fails(steady, pull):
    with pytest.raises(EnableStartError):
        gaps(steady, pull)


@pytest.mark.parametrize("values, expected", [
    ([2e-12, 3e-12], 3e-12),
    ([3e-12, 2e-12], 3e-12),
    ([2e-12, -3e-12], -3e-12),
    ([-3e-12, 2e-12], -3e-12),
])
def test_largest_gap_by_magnitude_keeps_its_sign(values, expected):
    rows = [{"gap": value, "edge": f"e{number}"} for number, value in enumerate(values)]
    assert largest(rows)["gap"] == expected


@pytest.mark.parametrize("rows", [[], [{"gap": 1e-12}, {"edge": "rise"}], [{"gap": math.nan}]])
def test_largest_without_gaps_fails(rows):
    with pytest.raises(EnableStartError):
        largest(rows)


# pull check

@pytest.fixture
def setup():
    return measure.Setup(cellmod.cell("hd", "ebufn_1"), kitmod.corner("hd", CORNER), kitmod.header("hd"), Path("unused.spice"))


def pulled_values(pulled):
    return {"p1_delay": 80e-12, "p1_transition": 40e-12, "p1_initial": 1.56, "p1_release": pulled}


def test_pull_that_reached_the_rail_is_read(setup):
    found = read_pull(setup, pulled_values(0.015), "rise", 1)
    assert found[0]["delay"] == pytest.approx(80e-12)
    assert found[0]["float"] == pytest.approx(1.56)


@pytest.mark.parametrize("edge, pulled", [("rise", 0.017), ("fall", 1.6 - 0.017)])
def test_pull_short_of_the_rail_fails(setup, edge, pulled):
    # the tolerance is 1 % of 1.6 V, 16 mV
    with pytest.raises(EnableStartError, match="not at its starting rail"):
        read_pull(setup, pulled_values(pulled), edge, 1)


# loads

def grid_file(folder, name, enable_loads):
    path = folder / name
    tables = [{"timing_type": "combinational", "edge": edge, "slews": [0.01], "loads_ext": [0.0005, 0.002]}
              for edge in ("rise", "fall")]
    tables += [{"timing_type": "three_state_enable", "edge": edge, "slews": [0.01], "loads_ext": loads}
               for edge, loads in enable_loads.items()]
    path.write_text(json.dumps({"tables": tables}))
    return path


def test_loads_from_the_first_file_that_exists(tmp_path):
    second = grid_file(tmp_path, "grid.json", {"rise": [0.0005, 0.0011, 0.002], "fall": [0.0005, 0.0012]})
    loads, source = first_loads("hd", CORNER, "ebufn_1", places=[(tmp_path / "absent.json", enable_start.RESULT), (second, enable_start.GRID)])
    assert source == second
    assert loads == {"rise": pytest.approx([0.5e-15, 1.1e-15], rel=1e-9, abs=0),
                     "fall": pytest.approx([0.5e-15, 1.2e-15], rel=1e-9, abs=0)}


def test_results_are_read_in_farads(tmp_path):
    path = grid_file(tmp_path, "result.json", {"rise": [0.5e-15, 1.1e-15], "fall": [0.5e-15, 1.2e-15]})
    loads, _ = first_loads("hd", CORNER, "ebufn_1", places=[(path, enable_start.RESULT)])
    assert loads["fall"] == pytest.approx([0.5e-15, 1.2e-15], rel=1e-9, abs=0)
    with pytest.raises(EnableStartError, match="starts at 5e-13 fF"):
        first_loads("hd", CORNER, "ebufn_1", places=[(path, enable_start.GRID)])


@pytest.mark.parametrize("enable_loads, message", [
    ({"rise": [0.0005, 0.0011]}, "both edges"),
    ({"rise": [0.0005], "fall": [0.0005]}, "both edges"),
    ({"rise": [0.0006, 0.0011], "fall": [0.0005, 0.0011]}, "starts at 0.6 fF"),
])
def test_unusable_grid_fails(tmp_path, enable_loads, message):
    path = grid_file(tmp_path, "grid.json", enable_loads)
    with pytest.raises(EnableStartError, match=message):
        first_loads("hd", CORNER, "ebufn_1", places=[(path, enable_start.GRID)])


def test_garbled_or_missing_grid_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tables": [{"timing_type": ')
    with pytest.raises(EnableStartError, match="cannot be read"):
        first_loads("hd", CORNER, "ebufn_1", places=[(garbled, enable_start.GRID)])
    with pytest.raises(EnableStartError, match="no results or committed grid"):
        first_loads("hd", CORNER, "ebufn_1", places=[(tmp_path / "absent.json", enable_start.GRID)])


def test_committed_grid_starts_at_half_a_femtofarad():
    loads, _ = first_loads("hd", CORNER, "ebufn_1", places=[(layout.grid("hd", CORNER, "ebufn_1"), enable_start.GRID)])
    assert loads["rise"][0] == pytest.approx(measure.FIRST_LOAD, rel=1e-12, abs=0)
    assert loads["rise"][1] > 1.5 * measure.FIRST_LOAD


# decks

def test_pull_deck_opens_the_switch_at_the_operating_point():
    setup = characterise.setup_for("hd", "ebufn_1", CORNER)
    arc = cellmod.arcs(setup.cell)[1]
    deck = measure.enable_job(setup, arc, "rise", [(enable_start.SLEW, 0.5e-15)], enable_start.PULL).deck
    assert "vholding holding 0 pwl(0 0 0.0005n 0 0.0015n 1 0.1n 1 0.101n 0)" in deck
    assert "vhold zhold 0 0\n" in deck
    assert "vside a 0 1.6\n" in deck


def test_signoff_start_keeps_its_logged_times():
    setup = characterise.setup_for("hd", "einvp_2", CORNER)
    arc = cellmod.arcs(setup.cell)[1]
    deck = measure.enable_job(setup, arc, "fall", [(0.4665268e-9, 2.918588e-15)], enable_start.EINVP_2_SS_FALL).deck
    assert "vin te 0 pwl(0 1.6 1.9583333n 1.6 2.0416667n 0 4.3887723n 0 4.3987723n 1.6)\n" in deck
    assert "vpulling pulling 0 pwl(0 0 2.4312n 0 2.4624n 0.000176297 3.9288n 0.000176297 3.96n 0)\n" in deck
    assert "set ramp_ends = ( 5.16632n )\n" in deck
    assert "td=3.96n targ v(z) val=0.8 fall=1 td=3.96n\n" in deck


# real runs

@pytest.mark.ngspice
def test_gap_at_the_first_load(tmp_path):
    setup = characterise.setup_for("hd", "ebufn_1", CORNER)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2)
    rows = enable_start.measure_cell(pool, setup, {"rise": [measure.FIRST_LOAD]})
    assert len(rows) == 1
    row = rows[0]
    assert row["gap"] == pytest.approx(row["steady"] - row["pull"])
    assert 20e-12 < row["pull"] < row["steady"] < 300e-12
    assert 0 < row["gap"] < 30e-12


@pytest.mark.ngspice
def test_signoff_start_reproduces_its_raw_item(tmp_path):
    # signoff's raw run gave 125.9 ps delay and 83.68 ps slew at this point; the table holds 132.4 ps
    setup = characterise.setup_for("hd", "einvp_2", "ss_125C_1v60")
    arc = cellmod.arcs(setup.cell)[1]
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2)
    point = [(0.4665268e-9, 2.918588e-15)]
    steady, signoff_start = pool.run([
        measure.table_job(setup, arc, "fall", point),
        measure.enable_job(setup, arc, "fall", point, enable_start.EINVP_2_SS_FALL),
    ])
    assert signoff_start["p1_delay"] == pytest.approx(125.9e-12, abs=1e-12)
    assert signoff_start["p1_transition"] == pytest.approx(83.68e-12, abs=1e-12)
    assert steady["p1_delay"] - signoff_start["p1_delay"] > 5e-12
