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
from hover_bus.checks.enable_start import EnableStartError, first_loads, gap_ps, gaps, largest, read_pull
from hover_bus.pool import Pool

CORNER = "ss_125C_1v60"


# gap

def test_gap_is_steady_minus_pull_in_ps():
    assert gap_ps(0.0528, 0.0500) == pytest.approx(2.8)
    assert gap_ps(0.0500, 0.0528) == pytest.approx(-2.8)


@pytest.mark.parametrize("steady, pull", [(None, 0.05), (0.05, None), (math.nan, 0.05), (0.05, math.inf)])
def test_gap_without_both_values_fails(steady, pull):
    with pytest.raises(EnableStartError):
        gap_ps(steady, pull)


def test_gaps_pair_points():
    found = gaps({0.0005: 0.0922, 0.0011: 0.1044}, {0.0011: 0.0927, 0.0005: 0.0805})
    assert found[0.0005] == pytest.approx(11.7)
    assert found[0.0011] == pytest.approx(11.7)


@pytest.mark.parametrize("steady, pull", [
    ({0.0005: 0.09, 0.0011: 0.1}, {0.0005: 0.08}),
    ({0.0005: 0.09}, {0.0005: 0.08, 0.0011: 0.1}),
    ({}, {}),
])
def test_point_from_one_start_only_fails(steady, pull):
    with pytest.raises(EnableStartError):
        gaps(steady, pull)


@pytest.mark.parametrize("values, expected", [
    ([2.0, 3.0], 3.0),
    ([3.0, 2.0], 3.0),
    ([2.0, -3.0], -3.0),
    ([-3.0, 2.0], -3.0),
])
def test_largest_gap_by_magnitude_keeps_its_sign(values, expected):
    rows = [{"gap_ps": value, "edge": f"e{number}"} for number, value in enumerate(values)]
    assert largest(rows)["gap_ps"] == expected


@pytest.mark.parametrize("rows", [[], [{"gap_ps": 1.0}, {"edge": "rise"}], [{"gap_ps": math.nan}]])
def test_largest_without_gaps_fails(rows):
    with pytest.raises(EnableStartError):
        largest(rows)


# pull check

@pytest.fixture
def setup():
    return measure.Setup(cellmod.cell("hd", "ebufn_1"), kitmod.corner("hd", CORNER), kitmod.header("hd"), Path("unused.spice"))


def pulled_values(pulled):
    return {"p0_delay": 80e-12, "p0_transition": 40e-12, "p0_float": 1.56, "p0_pulled": pulled}


def test_pull_that_reached_the_rail_is_read(setup):
    found = read_pull(setup, pulled_values(0.015), "rise", 1)
    assert found[0]["delay"] == pytest.approx(0.08)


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
    loads, source = first_loads("hd", CORNER, "ebufn_1", places=[tmp_path / "absent.json", second])
    assert source == second
    assert loads == {"rise": [0.0005, 0.0011], "fall": [0.0005, 0.0012]}


@pytest.mark.parametrize("enable_loads, message", [
    ({"rise": [0.0005, 0.0011]}, "both edges"),
    ({"rise": [0.0005], "fall": [0.0005]}, "both edges"),
    ({"rise": [0.0006, 0.0011], "fall": [0.0005, 0.0011]}, "starts at 0.0006"),
])
def test_unusable_grid_fails(tmp_path, enable_loads, message):
    path = grid_file(tmp_path, "grid.json", enable_loads)
    with pytest.raises(EnableStartError, match=message):
        first_loads("hd", CORNER, "ebufn_1", places=[path])


def test_garbled_or_missing_grid_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tables": [{"timing_type": ')
    with pytest.raises(EnableStartError, match="cannot be read"):
        first_loads("hd", CORNER, "ebufn_1", places=[garbled])
    with pytest.raises(EnableStartError, match="no results or committed grid"):
        first_loads("hd", CORNER, "ebufn_1", places=[tmp_path / "absent.json"])


def test_committed_grid_starts_at_half_a_femtofarad():
    loads, _ = first_loads("hd", CORNER, "ebufn_1", places=[layout.grid("hd", CORNER, "ebufn_1")])
    assert loads["rise"][0] == measure.FIRST_LOAD_PF
    assert loads["rise"][1] > measure.FIRST_LOAD_PF


# deck

def test_pull_deck_opens_the_switch_at_the_operating_point():
    setup = characterise.setup_for("hd", "ebufn_1", CORNER)
    arc = cellmod.arcs(setup.cell)[1]
    deck = enable_start.pull_job(setup, arc, "rise", [0.0005]).deck
    assert "vholding holding 0 pwl(0 0 0.0005n 0 0.0015n 1 0.1n 1 0.101n 0)" in deck
    assert "vhold zhold 0 0\n" in deck
    assert "vside a 0 1.6\n" in deck


# one real run

@pytest.mark.ngspice
def test_gap_at_the_first_load(tmp_path):
    setup = characterise.setup_for("hd", "ebufn_1", CORNER)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2)
    rows = enable_start.measure_cell(pool, setup, {"rise": [measure.FIRST_LOAD_PF]})
    assert len(rows) == 1
    row = rows[0]
    assert row["gap_ps"] == pytest.approx(row["steady_ps"] - row["pull_ps"])
    assert 20 < row["pull_ps"] < row["steady_ps"] < 300
    assert 0 < row["gap_ps"] < 30


def test_signoff_start_reproduces_its_raw_item(tmp_path):
    # signoff's raw run gave 125.9 ps delay and 83.68 ps slew at this point; the table holds 132.4 ps
    setup = characterise.setup_for("hd", "einvp_2", "ss_125C_1v60")
    arc = cellmod.arcs(setup.cell)[1]
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2)
    steady, signoff_start = pool.run([
        measure.table_job(setup, arc, "fall", [(0.4665268, 0.002918588)]),
        enable_start.reenable_job(setup, arc, "fall", 0.4665268, 0.002918588, enable_start.EINVP_2_SS_FALL),
    ])
    assert signoff_start["p0_delay"] * 1e12 == pytest.approx(125.9, abs=1.0)
    assert signoff_start["p0_transition"] * 1e12 == pytest.approx(83.68, abs=1.0)
    assert steady["p0_delay"] - signoff_start["p0_delay"] > 5e-12
