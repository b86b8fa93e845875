import re

import numpy as np
import pytest

from hover_bus import liberty
from hover_bus.checks import shift


NS, PF = 1e-9, 1e-12


def si(value, rel=1e-9):
    # pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise, which would pass any SI time or capacitance
    return pytest.approx(value, rel=rel, abs=0)


def synthetic(short="ebufn_1", corner="tt_025C_1v80"):
    """A measured result in seconds and farads, whose values are simple in ns and pF."""
    slews = [0.01, 0.1, 1.5]
    loads = [0.0005, 0.004, 0.03]

    def grid(base):
        return [[(base + 0.1 * slew + 3 * load + 0.01 * row) * NS for load in loads] for row, slew in enumerate(slews)]

    def farads(caps):
        return {name: value * PF for name, value in caps.items()}

    tables = []
    for timing in ("combinational", "three_state_enable"):
        for edge, base in (("rise", 0.05), ("fall", 0.04)):
            tables.append({"timing_type": timing, "edge": edge, "slews": [slew * NS for slew in slews],
                           "loads_ext": [load * PF for load in loads],
                           "values": {"delay": grid(base), "transition": grid(base / 2)}, "converged": True})
    for edge, delay in (("rise", 0.03), ("fall", -0.01)):
        tables.append({"timing_type": "three_state_disable", "edge": edge, "slews": [slew * NS for slew in slews],
                       "loads_ext": [0.0005 * PF], "values": {"delay": [[(delay + 0.01 * row) * NS] for row in range(3)]},
                       "converged": True})
    enable = "TE" if short.startswith("einvp") else "TE_B"
    caps = farads({"rise": 0.002, "fall": 0.0018, "capacitance": 0.002})
    return {
        "kit": "hd", "short": short, "cell": f"sky130_fd_sc_hd__{short}", "corner": corner,
        "pins": {"A": caps, enable: caps,
                 "Z": {"max": farads({"rise": 0.0034, "fall": 0.0044, "capacitance": 0.0044}),
                       "min": farads({"rise": 0.0020, "fall": 0.0024, "capacitance": 0.0024})}},
        "max_load_ext": 0.03 * PF, "tables": tables,
    }


@pytest.fixture
def written(tmp_path):
    results = [synthetic("ebufn_1"), synthetic("einvp_2")]
    paths = {}
    for variant in liberty.VARIANTS:
        paths[variant] = liberty.write_library(tmp_path / variant / "tt_025C_1v80.lib", "hd", "tt_025C_1v80", results, variant=variant)
    return paths


def z_tables(path, cell="sky130_fd_sc_hd__ebufn_1"):
    return liberty.read_library(path)[cell]["Z"].tables


def test_delivered_index_is_external_load_plus_z_capacitance(written):
    tables = z_tables(written["delivered"])
    rise = tables[("combinational", "A", "cell_rise")]
    fall = tables[("combinational", "A", "cell_fall")]
    assert rise.index_2 == si([3.9e-15, 7.4e-15, 33.4e-15])
    assert fall.index_2 == si([4.9e-15, 8.4e-15, 34.4e-15])


def test_written_units_are_ns_and_pf(written):
    # a slip between pF and fF, or ns and ps, moves every number by 1000
    text = written["delivered"].read_text()
    assert 'index_2 ("0.0039, 0.0074, 0.0334");' in text
    assert 'index_1 ("0.01, 0.1, 1.5");' in text
    assert "rise_capacitance : 0.0034;" in text
    assert "default_max_transition : 1.5;" in text
    pins = liberty.read_library(written["delivered"])["sky130_fd_sc_hd__ebufn_1"]
    assert pins["Z"].capacitance == {"rise": si(3.4e-15), "fall": si(4.4e-15)}
    assert pins["Z"].max_capacitance == si(33.4e-15)
    rise = pins["Z"].tables[("combinational", "A", "cell_rise")]
    assert rise.values[0][0] == si((0.05 + 0.001 + 0.0015) * 1e-9)


def test_raw_against_delivered_entry_by_entry(written):
    assert shift.compare(written["delivered"], written["raw"]) > 0


def test_shift_check_catches_a_changed_entry(written, tmp_path):
    original = written["raw"].read_text()
    first = re.search(r'values \( \\\n\s*"([\d.e-]+),', original).group(1)
    text = original.replace(f'"{first},', f'"{float(first) + 1e-4:.7g},', 1)
    assert text != original
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(shift.ShiftError, match="values differ"):
        shift.compare(written["delivered"], bad)


def test_shift_check_catches_an_unshifted_index(written):
    # the raw library read as the delivered one: its index carries no shift
    with pytest.raises(shift.ShiftError, match="load index"):
        shift.compare(written["raw"], written["raw"])


def test_senses_types_and_three_state(written):
    z = liberty.read_library(written["delivered"])["sky130_fd_sc_hd__einvp_2"]["Z"]
    assert (z.three_state, z.function) == ("!TE", "!A")
    assert z.senses == {("combinational", "A"): "negative_unate", ("three_state_enable", "TE"): "positive_unate",
                        ("three_state_disable", "TE"): "negative_unate"}


def test_disable_table_repeats_along_the_load_index(written):
    disable = z_tables(written["delivered"])[("three_state_disable", "TE_B", "cell_fall")]
    assert disable.values[:, 0] == si(disable.values[:, 1])
    assert disable.values[:, 0] == pytest.approx([-0.01e-9, 0.0, 0.01e-9], rel=1e-9, abs=1e-21)
    assert disable.lookup(0.1e-9, 0.02e-12) == pytest.approx(0.0, abs=1e-21)


def test_header_repeats_the_kit_thresholds(written):
    text = written["delivered"].read_text()
    for line in ("slew_derate_from_library : 1;", "slew_lower_threshold_pct_rise : 20;", "output_threshold_pct_fall : 50;",
                 "nom_voltage : 1.8;", 'capacitive_load_unit (1, "pf");'):
        assert line in text
    assert "Generated by hover_bus.liberty" in text


def test_max_capacitance_is_largest_index_of_the_smaller_shift(written):
    text = written["delivered"].read_text()
    values = re.findall(r"max_capacitance : ([\d.e-]+);", text)
    assert float(values[0]) == pytest.approx(0.03 + 0.0034)


def test_omitted_arc_is_left_out(tmp_path):
    path = liberty.write_library(tmp_path / "x.lib", "hd", "tt_025C_1v80", [synthetic()],
                                 omit={("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80", "three_state_enable")})
    assert "three_state_enable" not in path.read_text()
    assert "three_state_disable" in path.read_text()


def test_missing_table_fails(tmp_path):
    result = synthetic()
    result["tables"] = [entry for entry in result["tables"] if not (entry["timing_type"] == "combinational" and entry["edge"] == "fall")]
    with pytest.raises(liberty.LibertyError, match="lacks a table"):
        liberty.write_library(tmp_path / "x.lib", "hd", "tt_025C_1v80", [result])


def test_wrong_corner_and_variant_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="measured at"):
        liberty.write_library(tmp_path / "x.lib", "hd", "ss_125C_1v60", [synthetic()])
    with pytest.raises(liberty.LibertyError, match="unknown variant"):
        liberty.write_library(tmp_path / "x.lib", "hd", "tt_025C_1v80", [synthetic()], variant="cooked")
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.write_library(tmp_path / "x.lib", "hd", "tt_025C_1v80", [])


def test_area_from_the_kit_lef():
    assert liberty.cell_area("hd", "sky130_fd_sc_hd__ebufn_1") == pytest.approx(3.68 * 2.72)
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.cell_area("hd", "sky130_fd_sc_hd__nocell_1")


def test_disable_arc_carries_the_enable_transition_of_the_same_edge(written):
    tables = z_tables(written["delivered"])
    for kind in ("rise_transition", "fall_transition"):
        disable = tables[("three_state_disable", "TE_B", kind)]
        enable = tables[("three_state_enable", "TE_B", kind)]
        assert disable.index_1 == si(enable.index_1)
        assert disable.index_2 == si(enable.index_2)
        assert disable.values == si(enable.values)
    assert not np.allclose(tables[("three_state_disable", "TE_B", "rise_transition")].values,
                           tables[("three_state_disable", "TE_B", "fall_transition")].values, rtol=1e-6, atol=0)


# the one reader

def test_garbled_library_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text('library ("bad") { cell ("x") { pin ("Z") { direction : output; } }')
    with pytest.raises(liberty.LibertyError, match="cannot be read as Liberty"):
        liberty.read_library(path)
    with pytest.raises(liberty.LibertyError, match="is missing"):
        liberty.read_library(tmp_path / "absent.lib")


def test_output_pin_missing_fails(tmp_path):
    path = tmp_path / "noz.lib"
    path.write_text('library ("noz") {\n  cell ("x") {\n    pin ("A") {\n      direction : "input";\n    }\n  }\n}\n')
    pins = liberty.read_library(path)["x"]
    with pytest.raises(liberty.LibertyError, match="no pin Z"):
        liberty.output(pins, "x", path)


def test_duplicate_table_and_bad_numbers_fail(written, tmp_path):
    text = written["delivered"].read_text()
    twice = tmp_path / "twice.lib"
    start = text.index("      cell_rise (")
    end = text.index("      }", start) + len("      }\n")
    twice.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(liberty.LibertyError, match="two combinational cell_rise tables from A"):
        liberty.read_library(twice)
    word = tmp_path / "word.lib"
    word.write_text(text.replace('index_1 ("0.01, 0.1, 1.5");', 'index_1 ("0.01, fast, 1.5");', 1))
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        liberty.read_library(word)
    backwards = tmp_path / "backwards.lib"
    backwards.write_text(text.replace('index_1 ("0.01, 0.1, 1.5");', 'index_1 ("0.01, 1.5, 0.1");', 1))
    with pytest.raises(liberty.LibertyError, match="strictly increasing"):
        liberty.read_library(backwards)


def test_cut_out_cells_and_corner(written):
    path = written["delivered"]
    cut = liberty.read_library(path, cells=["sky130_fd_sc_hd__einvp_2"], corner="tt_025C_1v80")
    assert list(cut) == ["sky130_fd_sc_hd__einvp_2"]
    whole = liberty.read_library(path)["sky130_fd_sc_hd__einvp_2"]["Z"]
    assert set(cut["sky130_fd_sc_hd__einvp_2"]["Z"].tables) == set(whole.tables)
    with pytest.raises(liberty.LibertyError, match="not ss_125C_1v60"):
        liberty.read_library(path, corner="ss_125C_1v60")
    with pytest.raises(liberty.LibertyError, match="has no cell"):
        liberty.read_library(path, cells=["sky130_fd_sc_hd__nocell_1"])


def test_render_and_read_text_agree_with_the_file(written):
    text = liberty.render_library("hd", "tt_025C_1v80", [synthetic("ebufn_1"), synthetic("einvp_2")])
    assert text == written["delivered"].read_text()
    from_text = liberty.read_text(text, "rendered")["sky130_fd_sc_hd__ebufn_1"]["Z"]
    from_file = liberty.read_library(written["delivered"])["sky130_fd_sc_hd__ebufn_1"]["Z"]
    assert from_text.capacitance == from_file.capacitance
    for key, table in from_file.tables.items():
        assert np.array_equal(from_text.tables[key].values, table.values)
