from pathlib import Path

import pytest

from hover_bus import kit


def test_hd_header_values():
    header = kit.header("hd")
    assert header.delay_threshold == {"rise": 50.0, "fall": 50.0}
    assert header.slew_lower == {"rise": 20.0, "fall": 20.0}
    assert header.slew_upper == {"rise": 80.0, "fall": 80.0}
    assert header.derate == 1.0
    assert header.default_max_transition == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert (header.time_unit, header.voltage_unit, header.capacitive_load_unit) == ("1ns", "1V", (1.0, "pf"))


def test_full_swing_of_index_slew():
    header = kit.header("hd")
    assert header.full_swing(60e-12, "rise") == pytest.approx(100e-12, rel=1e-12, abs=0)


# the arc bound comes from the locked limits

def test_bound_from_the_limits():
    bound = kit.bound("hd")
    assert (bound.pct, bound.floor) == (5.0, pytest.approx(2e-12, rel=1e-12, abs=0))


def limits_file(folder, body):
    (folder / "hd.limits.toml").write_text('kind = "models"\n' + body)
    return folder


@pytest.mark.parametrize("body, message", [
    ("", "no \\[limits\\]"),
    ("[limits]\narc_error_pct = 5\n", "arc_error_ps must be a positive number"),
    ("[limits]\narc_error_pct = 0\narc_error_ps = 2\n", "arc_error_pct must be a positive number"),
    ("[limits]\narc_error_pct = 5\narc_error_ps = \"2\"\n", "arc_error_ps must be a positive number"),
    ("[limits\narc_error_pct = 5\n", "not TOML"),
])
def test_bad_limits_fail(tmp_path, body, message):
    with pytest.raises(kit.KitError, match=message):
        kit.bound("hd", limits_dir=limits_file(tmp_path, body))


def test_tighter_limits_are_read(tmp_path):
    bound = kit.bound("hd", limits_dir=limits_file(tmp_path, "[limits]\narc_error_pct = 4.9\narc_error_ps = 1.5\n"))
    assert (bound.pct, bound.floor) == (4.9, pytest.approx(1.5e-12, rel=1e-12, abs=0))


def test_locked_corners():
    corners = kit.corners("hd")
    assert list(corners) == ["tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"]
    assert corners["ss_125C_1v60"] == kit.Corner("ss_125C_1v60", "ss", 1.6, 125.0)
    assert corners["ff_n40C_1v95"].temp == -40.0


def test_unknown_kit_and_corner():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_info("nokit")
    with pytest.raises(kit.KitError, match="not among the locked corners"):
        kit.corner("hd", "tt_100C_1v80")


def test_model_section_includes_files_one_by_one():
    lines = kit.model_lines("ss")
    assert lines[0].startswith(".param")
    assert any("parameters_fet_ss.spice" in line for line in lines)
    assert any("models_fet.spice" in line for line in lines)
    assert not any(line.startswith(".lib") for line in lines)
    with pytest.raises(kit.KitError, match="section"):
        kit.model_lines("nocorner")


def test_header_of_a_file_without_cells(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(kit.KitError, match="holds no cell"):
        kit.header_text(path)


def test_missing_limits_file(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.corners("hd", limits_dir=tmp_path)


def test_subckt_ports(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt demo A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    assert kit.subckt_ports(netlist, "demo") == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    with pytest.raises(kit.KitError, match="no .subckt"):
        kit.subckt_ports(netlist, "other")


# header reader on a made-up library with every edge unequal

UNEQUAL_HEADER = Path(__file__).parent / "cases" / "liberty" / "unequal_header.lib"


def test_unequal_header_values():
    header = kit.read_header(UNEQUAL_HEADER)
    assert header.delay_threshold == {"rise": 45.0, "fall": 55.0}
    assert header.slew_lower == {"rise": 10.0, "fall": 30.0}
    assert header.slew_upper == {"rise": 90.0, "fall": 75.0}
    assert header.derate == 0.75
    assert header.default_max_transition == pytest.approx(1.25e-9, rel=1e-12, abs=0)
    assert (header.time_unit, header.voltage_unit, header.capacitive_load_unit) == ("1ns", "1V", (1.0, "pf"))
    assert (header.current_unit, header.pulling_resistance_unit, header.leakage_power_unit) == ("1uA", "1ohm", "1pW")


@pytest.mark.parametrize("old, new, message", [
    ("    slew_derate_from_library : 0.7500000000;\n", "", "header has no slew_derate_from_library"),
    ("slew_upper_threshold_pct_fall : 75.000000000", "slew_upper_threshold_pct_fall : 7S.000000000",
     "slew_upper_threshold_pct_fall is not a number"),
    ("input_threshold_pct_fall : 55.000000000", "input_threshold_pct_fall : 45.000000000", "delay thresholds differ"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "units are not"),
    ("capacitive_load_unit(1.0", "capacitive_load_unit(one", r"capacitive_load_unit is not \(number, unit\)"),
], ids=["missing_derate", "garbled_threshold", "input_differs", "time_unit", "garbled_load_unit"])
def test_bad_header_fails(tmp_path, old, new, message):
    text = UNEQUAL_HEADER.read_text()
    assert old in text
    path = tmp_path / "bad_header.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(kit.KitError, match=message):
        kit.read_header(path)
