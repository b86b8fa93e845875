from pathlib import Path

import pandas as pd
import pytest

from hover_bus.checks import reference
from hover_bus.checks.reference import ReferenceCheckError, medians, summarise

CASES = Path(__file__).parent / "cases" / "reference"
KIT = CASES / "kit.lib"
CORNER = "tt_025C_1v80"


def compare(name, cells=("ebufn_1",), corner=CORNER):
    return medians(CASES / name, "hd", corner, list(cells), kit_library=KIT)


# index shift

def test_shift_by_capacitance_difference_is_zero_at_equal_load():
    frame, summary = compare("shifted.lib")
    kit_grid = summary["kit_grid"]["all"]
    assert (frame["grid"] == "kit").sum() == 8 * 6 + 2 * 6
    assert frame["equal_load_pct"].abs().max() == pytest.approx(0, abs=1e-9)
    assert kit_grid["equal_load_pct"] == pytest.approx(0, abs=1e-9)
    assert kit_grid["equal_index_pct"] > 1
    assert kit_grid["offset_pct"] == pytest.approx(kit_grid["equal_index_pct"])
    assert summary["our_grid"]["all"]["equal_load_pct"] == pytest.approx(0, abs=1e-9)
    assert summary["our_grid"]["all"]["equal_index_pct"] > 1


def test_equal_index_lookup_is_the_kit_table_shifted_down_the_load_axis():
    frame, _ = compare("shifted.lib")
    chosen = frame[(frame["timing_type"] == "combinational") & (frame["table"] == "cell_rise")
                   & (frame["i"] == 0) & (frame["j"] == 1)]
    on_kit = chosen[chosen["grid"] == "kit"].iloc[0]
    on_ours = chosen[chosen["grid"] == "ours"].iloc[0]

    # values are linear in the kit index (0.05 + 0.2 s + 4 C in ns and pF), ours moved up by 1 fF
    assert on_kit["kit_equal_index"] == pytest.approx((0.05 + 0.2 * 0.01 + 4.0 * 0.005) * 1e-9)
    assert on_kit["ours_equal_index"] == pytest.approx(on_kit["kit_equal_index"] - 4.0 * 0.001e-9)
    assert on_kit["shifted_index"] == pytest.approx(6e-15)
    assert on_ours["index"] == pytest.approx(6e-15)
    assert on_ours["kit_equal_index"] == pytest.approx(on_ours["ours_equal_index"] + 4.0 * 0.001e-9)
    assert on_ours["shifted_index"] == pytest.approx(5e-15)


def test_our_points_beyond_the_kit_axes_are_left_out():
    # our last index, 21 fF for rise tables, lies past the kit's 20 fF
    frame, summary = compare("shifted.lib")
    ours = frame[frame["grid"] == "ours"]
    assert list(ours[~ours["inside"]]["j"].unique()) == [2]
    assert summary["our_grid"]["all"]["entries"] == 8 * 4


@pytest.mark.parametrize("value, inside", [
    (0.02, True), (0.02 * (1 + 1e-6), False), (0.0025, True), (0.0025 * (1 - 1e-6), False), (0.01, True),
])
def test_inside_the_kit_axis(value, inside):
    assert reference._inside([0.0025, 0.005, 0.02], value) is inside


def test_kit_pin_without_edge_capacitance_takes_capacitance():
    _, summary = compare("shifted.lib")
    caps = summary["z_capacitance"]["sky130_fd_sc_hd__ebufn_1"]
    assert caps["kit"] == {"rise": pytest.approx(2e-15), "fall": pytest.approx(2e-15)}
    assert caps["ours"] == {"rise": pytest.approx(3e-15), "fall": pytest.approx(3.5e-15)}


def test_disable_is_reported_apart():
    frame, summary = compare("shifted.lib")
    assert set(frame[frame["group"] == "disable"]["timing_type"]) == {"three_state_disable"}
    assert summary["kit_grid"]["all"]["entries"] == 48
    assert summary["kit_grid"]["disable"]["all"]["entries"] == 12


def test_kit_against_itself_is_zero_both_ways():
    _, summary = medians(KIT, "hd", CORNER, ["ebufn_1"], kit_library=KIT)
    for grid in ("kit_grid", "our_grid"):
        assert summary[grid]["all"]["equal_index_pct"] == 0
        assert summary[grid]["all"]["equal_load_pct"] == 0


# median

def frame_of(errors):
    rows = []
    for error in errors:
        rows.append({"cell": "c", "timing_type": "combinational", "table": "cell_rise", "edge": "rise",
                     "group": "loaded", "inside": True, "cz_kit": 2e-15, "cz_ours": 3e-15,
                     "equal_index_pct": error, "equal_load_pct": error / 10})
    rows.append({"cell": "c", "timing_type": "three_state_disable", "table": "cell_fall", "edge": "fall",
                 "group": "disable", "inside": True, "cz_kit": 2e-15, "cz_ours": 3e-15,
                 "equal_index_pct": 50.0, "equal_load_pct": 50.0})
    rows.append({**rows[0], "edge": "fall", "table": "cell_fall", "equal_index_pct": 3.0, "equal_load_pct": 0.3})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("errors", [[1.0, -7.0], [-7.0, 1.0]])
def test_median_of_magnitudes_either_order(errors):
    # with the fall entry of 3 %, the magnitudes are 1, 3 and 7
    summary = summarise(frame_of(errors))
    assert summary["all"]["equal_index_pct"] == pytest.approx(3.0)
    assert summary["all"]["equal_load_pct"] == pytest.approx(0.3)
    assert summary["all"]["offset_pct"] == pytest.approx(2.7)
    assert summary["disable"]["all"]["equal_index_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("errors", [[2.0, -10.0, 4.0], [4.0, 2.0, -10.0]])
def test_median_of_even_count_is_the_mean_of_the_middle_pair(errors):
    # magnitudes 2, 3, 4 and 10
    assert summarise(frame_of(errors))["all"]["equal_index_pct"] == pytest.approx(3.5)


def test_rows_outside_the_kit_axes_do_not_count():
    frame = frame_of([1.0, -7.0])
    outside = frame.iloc[[0]].assign(inside=False, equal_index_pct=90.0, equal_load_pct=90.0)
    summary = summarise(pd.concat([frame, outside, outside]))
    assert summary["all"]["entries"] == 3
    assert summary["all"]["equal_index_pct"] == pytest.approx(3.0)


def test_empty_comparison_fails():
    with pytest.raises(ReferenceCheckError):
        summarise(pd.DataFrame())


def test_error_that_is_not_a_number_fails():
    frame = frame_of([1.0, float("nan")])
    with pytest.raises(ReferenceCheckError, match="not a number"):
        summarise(frame)


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("other_cell.lib", "has no cell sky130_fd_sc_hd__ebufn_1"),
    ("missing_table.lib", "no three_state_enable cell_fall table"),
    ("garbled.lib", "cannot be read as Liberty"),
    ("unclosed.lib", "is not closed"),
    ("bad_number.lib", "is not a list of numbers"),
    ("wrong_corner.lib", "ff_n40C_1v95, not tt_025C_1v80"),
    ("absent.lib", "is missing"),
])
def test_bad_written_library_fails(name, message):
    with pytest.raises(ReferenceCheckError, match=message):
        compare(name)


def test_cell_missing_from_both_fails():
    with pytest.raises(ReferenceCheckError, match="has no cell sky130_fd_sc_hd__einvp_2"):
        compare("shifted.lib", cells=("ebufn_1", "einvp_2"))


def test_table_missing_from_the_kit_fails():
    with pytest.raises(ReferenceCheckError, match="kit library has no three_state_enable cell_fall"):
        medians(KIT, "hd", CORNER, ["ebufn_1"], kit_library=CASES / "missing_table.lib")


def test_no_cell_fails():
    with pytest.raises(ReferenceCheckError, match="no cell"):
        compare("shifted.lib", cells=())


# command line

def test_command_prints_both_medians(capsys):
    code = reference.main([str(CASES / "shifted.lib"), "--kit", "hd", "--corner", CORNER,
                           "--cells", "ebufn_1", "--kit-library", str(KIT)])
    out = capsys.readouterr().out
    assert code == 0
    assert "all delay and slew tables" in out
    assert "three_state_disable" in out


def test_command_fails_on_a_garbled_library(capsys):
    code = reference.main([str(CASES / "garbled.lib"), "--corner", CORNER, "--cells", "ebufn_1",
                           "--kit-library", str(KIT)])
    assert code == 2
    assert "cannot be read as Liberty" in capsys.readouterr().err


def test_command_takes_corner_and_cells_from_the_library(capsys):
    code = reference.main([str(CASES / "shifted.lib"), "--kit-library", str(KIT)])
    out = capsys.readouterr().out
    assert code == 0
    assert out.startswith(f"reference hd {CORNER}:")
    assert "sky130_fd_sc_hd__ebufn_1/combinational/cell_rise" in out
    assert "einvp_2" not in out


@pytest.mark.parametrize("text, message", [
    ('library ("x") {\n  cell ("sky130_fd_sc_hd__ebufn_1") {\n  }\n}\n', "states no default_operating_conditions"),
    ('library ("x") {\n  default_operating_conditions : "tt_025C_1v80";\n  cell ("other") {\n  }\n}\n',
     "holds none of the built cells"),
])
def test_command_without_corner_or_cells_it_can_read_fails(tmp_path, capsys, text, message):
    path = tmp_path / "ours.lib"
    path.write_text(text)
    assert reference.main([str(path), "--kit-library", str(KIT)]) == 2
    assert message in capsys.readouterr().err
    assert reference.main([str(tmp_path / "none.lib")]) == 2
    assert "is missing" in capsys.readouterr().err
