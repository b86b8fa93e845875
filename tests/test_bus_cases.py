from pathlib import Path

import pytest

from hover_bus import liberty
from hover_bus.bus import cases, load, wire
from hover_bus.checks.pending import PendingError
from synthetic import PF, WRITTEN_BY, synthetic

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = sorted((ROOT / "tests/cases/bus").glob("*.toml"))
BASE = ROOT / "tests/cases/bus_reader/base.toml"
PENDING = ROOT / "tests/cases/bus_reader/pending"
UM, FF, PS = 1e-6, 1e-15, 1e-12

# the delivered set today: ebufn_1 at tt, ebufn_1 and einvp_2 at ss
HELD = {"tt_025C_1v80": ("ebufn_1",), "ss_125C_1v60": ("ebufn_1", "einvp_2")}


def write_libraries(folder, max_load=0.1 * PF, held=HELD):
    folder.mkdir(parents=True, exist_ok=True)
    for corner, shorts in held.items():
        results = []
        for short in shorts:
            result = synthetic(short, corner)
            result["max_load_ext"] = max_load
            results.append(result)
        liberty.write_library(folder / f"{corner}.lib", "hd", corner, results, provenance=WRITTEN_BY)
    return folder


@pytest.fixture
def libraries(tmp_path):
    return write_libraries(tmp_path / "lib")


def variant(tmp_path, *edits, source=BASE):
    """The base case with each (old, new) edit made once; every edit must match."""
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def refused(path, libraries, match, pending=PENDING):
    with pytest.raises(cases.BusCaseError) as caught:
        cases.read_case(path, libraries, pending)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: ")
    assert match in message, message
    return message


# committed cases

@pytest.mark.parametrize("path", COMMITTED, ids=[path.stem for path in COMMITTED])
def test_committed_case_reads(path, libraries):
    case = cases.read_case(path, libraries, ROOT / "signoff/pending")
    assert case.name == path.stem and case.kit == "hd"


def test_committed_set_covers_the_issue():
    read = [cases.parse(path) for path in COMMITTED]
    assert len(read) >= 8 and "default" in [case.name for case in read]
    assert any(len(case.drivers) == 1 and case.enable.holder is None for case in read)
    assert {case.wire.layer for case in read} >= {"met1", "met2", "met3"}
    assert min(case.wire.length for case in read) == pytest.approx(50 * UM)
    assert max(case.wire.length for case in read) <= 600 * UM
    assert {len(case.drivers) for case in read} >= {1, 2, 3, 4, 5, 6}

    def states(case):
        return {item.a for item in case.drivers if item.a is not None}

    assert {frozenset(states(case)) for case in read} >= {frozenset({0}), frozenset({1}), frozenset({0, 1})}
    assert {edge for case in read for edge in case.enable.edges} == {"rise", "fall"}
    assert {round(slew / PS, 4) for case in read for slew in case.enable.slews} >= {10, 122.4745, 650.7428}
    used = {(item.cell, corner) for case in read for item in case.drivers for corner in case.corners}
    assert used >= {("ebufn_1", "tt_025C_1v80"), ("ebufn_1", "ss_125C_1v60"), ("einvp_2", "ss_125C_1v60")}


def test_case_in_si_units():
    case = cases.parse(BASE)
    assert case.wire == cases.Wire("met2", pytest.approx(0.14 * UM), pytest.approx(100 * UM))
    assert case.drivers[1] == cases.Driver("d1", "ebufn_1", pytest.approx(50 * UM), 0)
    assert case.drivers[0].a is None and case.drivers[2].a == 1
    assert case.receivers == (cases.Receiver("r0", "ebufn_1", "A", pytest.approx(100 * UM), pytest.approx(2 * FF)),)
    assert case.enable == cases.Enable("d0", "d2", ("rise", "fall"), pytest.approx((10 * PS, 100 * PS)))
    assert case.settle == pytest.approx(1e-9)
    assert case.corners == ("tt_025C_1v80", "ss_125C_1v60")


def test_one_driver_case_is_held_by_an_ideal_source():
    case = cases.parse(ROOT / "tests/cases/bus/one_driver.toml")
    assert len(case.drivers) == 1 and case.enable.holder is None


def test_settle_at_and_past_its_floor(tmp_path, libraries):
    path = variant(tmp_path, ("kit = \"hd\"\n", "kit = \"hd\"\nsettle = 1000\n"))
    assert cases.read_case(path, libraries, PENDING).settle == pytest.approx(1e-9)
    path = variant(tmp_path, ("kit = \"hd\"\n", "kit = \"hd\"\nsettle = 2500\n"))
    assert cases.read_case(path, libraries, PENDING).settle == pytest.approx(2.5e-9)
    refused(variant(tmp_path, ("kit = \"hd\"\n", "kit = \"hd\"\nsettle = 999\n")), libraries, "settle: must be at least 1000 ps")


# file and fields

def test_missing_or_garbled_file(tmp_path, libraries):
    with pytest.raises(cases.BusCaseError, match="missing"):
        cases.read_case(tmp_path / "none.toml", libraries, PENDING)
    path = variant(tmp_path, ("length = 100", "length = "))
    with pytest.raises(cases.BusCaseError, match="is not TOML"):
        cases.read_case(path, libraries, PENDING)


@pytest.mark.parametrize("old, new, match", [
    ("length = 100\n", "", "wire.length: missing"),
    ("kit = \"hd\"\n", "", "kit: missing"),
    ("[enable]\ndriver = \"d0\"\nholder = \"d2\"\nedges = [\"rise\", \"fall\"]\nslews = [10, 100]\n", "", "enable: missing"),
    ("slews = [10, 100]\n", "", "enable.slews: missing"),
    ("at = 50\na = 0\n", "at = 50\n", "driver[2].a: missing"),
    ("pin = \"A\"\n", "", "receiver[1].pin: missing"),
    ("load = 2\n", "", "receiver[1].load: missing"),
    ("length = 100\n", "length = 100\ncolour = \"red\"\n", "wire.colour: unknown field; known: layer, width, length"),
    ("kit = \"hd\"\n", "kit = \"hd\"\nsupply = 1.8\n", "supply: unknown field"),
    ("at = 50\na = 0\n", "at = 50\na = 0\nstrength = 1\n", "driver[2].strength: unknown field"),
    ("slews = [10, 100]\n", "slews = [10, 100]\nthreshold = 50\n", "enable.threshold: unknown field"),
    ("[wire]", "[[wire]]", "wire: must be a table"),
    ("[enable]", "[[enable]]", "enable: must be a table"),
    ("corners = [\"tt_025C_1v80\", \"ss_125C_1v60\"]", "corners = []", "corners: must be a non-empty list"),
    ("corners = [\"tt_025C_1v80\", \"ss_125C_1v60\"]", "corners = \"tt_025C_1v80\"", "corners: must be a non-empty list"),
    ("width = 0.14", "width = \"0.14\"", "wire.width: must be a number in um"),
    ("load = 2", "load = -1", "receiver[1].load: must be at least 0 fF"),
    ("length = 100", "length = 0", "wire.length: must be above 0 um"),
    ("slews = [10, 100]", "slews = []", "enable.slews: must be a non-empty list"),
    ("slews = [10, 100]", "slews = [10, 10]", "enable.slews: a slew is named twice"),
    ("edges = [\"rise\", \"fall\"]", "edges = [\"rise\", \"up\"]", "enable.edges: 'up' is not an edge of Z"),
    ("edges = [\"rise\", \"fall\"]", "edges = [\"fall\", \"fall\"]", "enable.edges: an edge is named twice"),
])
def test_missing_unknown_or_garbled_field(tmp_path, libraries, old, new, match):
    refused(variant(tmp_path, (old, new)), libraries, match)


def test_receivers_not_a_list(tmp_path, libraries):
    path = variant(tmp_path, ("[[receiver]]\nname = \"r0\"\ncell = \"ebufn_1\"\npin = \"A\"\nat = 100\nload = 2\n", ""),
                   ("kit = \"hd\"\n", "kit = \"hd\"\nreceiver = 3\n"))
    refused(path, libraries, "receiver: must be a non-empty list of [[receiver]] tables")


def test_unknown_layer_and_width_below_the_layer_minimum(tmp_path, libraries):
    refused(variant(tmp_path, ("layer = \"met2\"", "layer = \"met9\"")), libraries, "wire.layer: unknown layer 'met9'")
    refused(variant(tmp_path, ("width = 0.14", "width = 0.139")), libraries,
            "wire.width: 0.139 um is below the met2 minimum width of 0.14 um")
    path = variant(tmp_path, ("layer = \"met2\"\nwidth = 0.14", "layer = \"met3\"\nwidth = 0.3"))
    assert cases.read_case(path, libraries, PENDING).wire.layer == "met3"


@pytest.mark.parametrize("kit, match", [("nokit", "kit: unknown kit 'nokit'"), ("hdll", "kit: hdll is not built yet")])
def test_kit_the_project_does_not_build(tmp_path, libraries, kit, match):
    refused(variant(tmp_path, ("kit = \"hd\"", f"kit = \"{kit}\"")), libraries, match)


@pytest.mark.parametrize("corner", ["ss_100C_1v60", "nocorner"])
def test_corner_the_project_does_not_build(tmp_path, libraries, corner):
    refused(variant(tmp_path, ("\"ss_125C_1v60\"]", f"\"{corner}\"]")), libraries, f"corners: {corner} is not built")


def test_corner_named_twice(tmp_path, libraries):
    refused(variant(tmp_path, ("\"ss_125C_1v60\"]", "\"tt_025C_1v80\"]")), libraries, "corners: a corner is named twice")


@pytest.mark.parametrize("old, new, match", [
    ("cell = \"ebufn_1\"\nat = 50", "cell = \"nand2_1\"\nat = 50", "driver[2].cell: unknown cell 'nand2_1'"),
    ("cell = \"ebufn_1\"\nat = 50", "cell = \"ebufn_4\"\nat = 50", "driver[2].cell: ebufn_4 is not built yet"),
    ("cell = \"ebufn_1\"\npin", "cell = \"einvn_8\"\npin", "receiver[1].cell: einvn_8 is not built yet"),
    ("pin = \"A\"", "pin = \"Z\"", "receiver[1].pin: ebufn_1 has no input 'Z'; inputs: A, TE_B"),
    ("pin = \"A\"", "pin = \"TE\"", "receiver[1].pin: ebufn_1 has no input 'TE'"),
])
def test_unknown_cell_or_pin(tmp_path, libraries, old, new, match):
    refused(variant(tmp_path, (old, new)), libraries, match)


def test_receiver_on_any_input_of_a_built_cell(tmp_path, libraries):
    path = variant(tmp_path, ("pin = \"A\"", "pin = \"TE_B\""))
    assert cases.read_case(path, libraries, PENDING).receivers[0].pin == "TE_B"


@pytest.mark.parametrize("old, new, match", [
    ("at = 50", "at = 100.5", "driver[2].at: 100.5 um is off the wire of 100 um"),
    ("at = 50", "at = -0.5", "driver[2].at: -0.5 um is off the wire of 100 um"),
    ("at = 100\nload", "at = 101\nload", "receiver[1].at: 101 um is off the wire"),
])
def test_position_off_the_wire(tmp_path, libraries, old, new, match):
    refused(variant(tmp_path, (old, new)), libraries, match)


def test_positions_at_both_ends_of_the_wire(tmp_path, libraries):
    path = variant(tmp_path, ("at = 50", "at = 100"), ("at = 100\nload", "at = 0\nload"))
    case = cases.read_case(path, libraries, PENDING)
    assert [item.at for item in case.drivers] == pytest.approx([0, 100 * UM, 100 * UM])


@pytest.mark.parametrize("old, new, match", [
    ("name = \"d1\"", "name = \"d2\"", "driver[3].name: d2 is used twice"),
    ("name = \"r0\"", "name = \"d1\"", "receiver[1].name: d1 is used twice"),
    ("name = \"r0\"", "name = \"r 0\"", "receiver[1].name: 'r 0' must be a letter"),
    ("name = \"r0\"", "name = \"\"", "receiver[1].name: must be a name"),
])
def test_name_used_twice_or_malformed(tmp_path, libraries, old, new, match):
    refused(variant(tmp_path, (old, new)), libraries, match)


@pytest.mark.parametrize("value", ["2", "-1", "true", "\"1\"", "0.5", "1.0"])
def test_a_state_other_than_0_or_1(tmp_path, libraries, value):
    refused(variant(tmp_path, ("a = 0", f"a = {value}")), libraries, "driver[2].a: A while disabled must be 0 or 1")


def test_a_given_for_the_enabling_driver(tmp_path, libraries):
    path = variant(tmp_path, ("name = \"d0\"\ncell = \"ebufn_1\"\nat = 0\n", "name = \"d0\"\ncell = \"ebufn_1\"\nat = 0\na = 1\n"))
    refused(path, libraries, "driver[1].a: d0 enables, so its A follows the edge")


@pytest.mark.parametrize("old, new, match", [
    ("driver = \"d0\"", "driver = \"r0\"", "enable.driver: r0 is not a driver; drivers: d0, d1, d2"),
    ("holder = \"d2\"", "holder = \"d0\"", "enable.holder: d0 is not another driver; leave it out for an ideal source, "
                                           "or name one of d1, d2"),
    ("holder = \"d2\"", "holder = \"source\"", "enable.holder: source is not another driver"),
])
def test_enable_names_a_driver_and_another_as_holder(tmp_path, libraries, old, new, match):
    refused(variant(tmp_path, (old, new)), libraries, match)


def test_lone_driver_takes_no_holder(tmp_path, libraries):
    source = ROOT / "tests/cases/bus/one_driver.toml"
    path = variant(tmp_path, ("driver = \"d0\"\n", "driver = \"d0\"\nholder = \"d0\"\n"), source=source)
    refused(path, libraries, "enable.holder: d0 is not another driver; leave it out for an ideal source", pending=PENDING)


def test_holder_left_out_is_an_ideal_source(tmp_path, libraries):
    path = variant(tmp_path, ("holder = \"d2\"\n", ""))
    assert cases.read_case(path, libraries, PENDING).enable.holder is None


# delivered library

def test_cell_the_delivered_library_leaves_out_names_the_pending_row(tmp_path, libraries):
    path = variant(tmp_path, ("cell = \"ebufn_1\"\nat = 50", "cell = \"einvp_2\"\nat = 50"))
    message = refused(path, libraries, "driver[2].cell: einvp_2 is not delivered at tt_025C_1v80; left out by "
                                       "signoff/pending row ci_hd:liberty:sky130_fd_sc_hd__einvp_2/tt_025C_1v80/present, "
                                       "hd:liberty:sky130_fd_sc_hd__einvp_2/tt_025C_1v80/present")
    assert "ss_125C_1v60" not in message
    # the same cell at ss alone is delivered
    path = variant(tmp_path, ("cell = \"ebufn_1\"\nat = 50", "cell = \"einvp_2\"\nat = 50"),
                   ("\"tt_025C_1v80\", \"ss_125C_1v60\"", "\"ss_125C_1v60\""))
    assert cases.read_case(path, libraries, PENDING).drivers[1].cell == "einvp_2"


def test_receiver_cell_the_delivered_library_leaves_out(tmp_path, libraries):
    path = variant(tmp_path, ("cell = \"ebufn_1\"\npin", "cell = \"einvp_2\"\npin"))
    refused(path, libraries, "receiver[1].cell: einvp_2 is not delivered at tt_025C_1v80; left out by signoff/pending row")


def test_corner_the_delivered_library_leaves_out_names_the_pending_row(tmp_path, libraries):
    path = variant(tmp_path, ("\"ss_125C_1v60\"]", "\"ff_n40C_1v95\"]"))
    refused(path, libraries, "corners: ff_n40C_1v95 is not delivered for hd; left out by signoff/pending row "
                             "hd:liberty:ff_n40C_1v95/present")


def test_cell_missing_without_a_pending_row(tmp_path):
    folder = write_libraries(tmp_path / "lib", held={"tt_025C_1v80": ("einvp_2",), "ss_125C_1v60": ("ebufn_1",)})
    refused(BASE, folder, "driver[1].cell: " + str(folder / "tt_025C_1v80.lib") +
            " holds no sky130_fd_sc_hd__ebufn_1, and no signoff/pending row leaves it out")


def test_missing_or_garbled_library_or_pending(tmp_path, libraries):
    (libraries / "ss_125C_1v60.lib").unlink()
    refused(BASE, libraries, f"corners: {libraries / 'ss_125C_1v60.lib'} is missing; make lib-ci writes it")
    (libraries / "ss_125C_1v60.lib").write_text("library (x) {\n  cell (y) {\n")
    refused(BASE, libraries, "corners: ")
    with pytest.raises(PendingError, match="none is missing"):
        cases.read_case(BASE, libraries, tmp_path / "none")
    garbled = tmp_path / "garbled"
    garbled.write_text("a row without a key\n")
    with pytest.raises(PendingError, match="not a row"):
        cases.read_case(BASE, libraries, garbled)


def test_library_of_another_corner_fails(tmp_path, libraries):
    (libraries / "ss_125C_1v60.lib").write_text((libraries / "tt_025C_1v80.lib").read_text())
    refused(BASE, libraries, "default_operating_conditions is tt_025C_1v80, not ss_125C_1v60")


@pytest.mark.parametrize("slews, match", [
    ("[10, 1500]", None), ("[9.9, 100]", "enable.slews: 9.9 ps lies off the ebufn_1 enable table at tt_025C_1v80 (10 to 1500 ps)"),
    ("[10, 1501]", "enable.slews: 1501 ps lies off"),
])
def test_slews_within_the_enable_table(tmp_path, libraries, slews, match):
    path = variant(tmp_path, ("slews = [10, 100]", f"slews = {slews}"))
    if match is None:
        assert len(cases.read_case(path, libraries, PENDING).enable.slews) == 2
    else:
        refused(path, libraries, match)


# max_capacitance of the enabling driver

def base_loads(libraries):
    case = cases.parse(BASE)
    library = liberty.read_library(libraries / "tt_025C_1v80.lib")
    return {edge: load.pin_sum(case, "tt_025C_1v80", edge, library) for edge in ("rise", "fall")}


def test_load_is_wire_pins_and_every_z(libraries):
    loads = base_loads(libraries)
    network = wire.network(cases.parse(BASE), "tt_025C_1v80")
    # synthetic pins: A 2.0/1.8 fF, Z 3.4/4.4 fF (rise/fall), three drivers and one receiver
    assert loads["rise"] == pytest.approx(network.total_capacitance + 2.0 * FF + 3 * 3.4 * FF)
    assert loads["fall"] == pytest.approx(network.total_capacitance + 1.8 * FF + 3 * 4.4 * FF)


def limited(tmp_path, maximum):
    # max_capacitance is written as the largest external load plus the lesser Z capacitance (3.4 fF here)
    return write_libraries(tmp_path / f"lib{maximum:.6e}", max_load=maximum - 3.4 * FF)


def test_load_just_past_max_capacitance_is_an_electrical_violation(tmp_path, libraries):
    fall = base_loads(libraries)["fall"]
    message = refused(BASE, limited(tmp_path, fall - 0.01 * FF),
                      "enable.driver: electrical violation at tt_025C_1v80: d0 (ebufn_1) drives ")
    assert "with Z fall, past its max_capacitance of" in message and "no delay is given" in message
    assert cases.read_case(BASE, limited(tmp_path, fall + 0.01 * FF), PENDING).name == "base"


@pytest.mark.parametrize("edges, passes", [
    ("[\"rise\"]", True), ("[\"fall\"]", False), ("[\"rise\", \"fall\"]", False), ("[\"fall\", \"rise\"]", False)])
def test_heavier_edge_sets_the_violation_in_either_order(tmp_path, libraries, edges, passes):
    loads = base_loads(libraries)
    assert loads["fall"] - loads["rise"] > 0.5 * FF
    folder = limited(tmp_path, (loads["rise"] + loads["fall"]) / 2)
    path = variant(tmp_path, ("edges = [\"rise\", \"fall\"]", f"edges = {edges}"))
    if passes:
        assert cases.read_case(path, folder, PENDING).enable.edges == ("rise",)
    else:
        refused(path, folder, "electrical violation at tt_025C_1v80: d0 (ebufn_1) drives ")


@pytest.mark.parametrize("corners", ["[\"tt_025C_1v80\", \"ss_125C_1v60\"]", "[\"ss_125C_1v60\", \"tt_025C_1v80\"]"])
def test_violation_at_one_corner_in_either_order(tmp_path, corners):
    fall = base_loads(write_libraries(tmp_path / "plain"))["fall"]
    folder = tmp_path / "mixed"
    write_libraries(folder, max_load=0.1 * PF, held={"tt_025C_1v80": ("ebufn_1",)})
    write_libraries(folder, max_load=fall - 0.01 * FF - 3.4 * FF, held={"ss_125C_1v60": ("ebufn_1", "einvp_2")})
    path = variant(tmp_path, ("[\"tt_025C_1v80\", \"ss_125C_1v60\"]", corners))
    refused(path, folder, "electrical violation at ss_125C_1v60")


# a library that lacks what the case needs

def test_enable_table_left_out_of_the_library(tmp_path):
    folder = tmp_path / "lib"
    write_libraries(folder)
    result = synthetic("ebufn_1", "tt_025C_1v80")
    result["max_load_ext"] = 0.1 * PF
    liberty.write_library(folder / "tt_025C_1v80.lib", "hd", "tt_025C_1v80", [result], provenance=WRITTEN_BY,
                          omit={("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80", "three_state_enable")})
    refused(BASE, folder, "enable.driver: ")
    refused(BASE, folder, "sky130_fd_sc_hd__ebufn_1 has no three_state_enable cell_rise table")


@pytest.mark.parametrize("line, match", [
    ("      max_capacitance : ", "enable.driver: "),
    ("      capacitance : 0.002;\n      rise_capacitance : 0.002;\n", "receiver[1].pin: "),
])
def test_library_without_max_capacitance_or_pin_capacitance(libraries, line, match):
    path = libraries / "tt_025C_1v80.lib"
    text = path.read_text()
    start = text.index(line)
    end = start + len(line) if line.endswith("\n") else text.index("\n", start) + 1
    path.write_text(text[:start] + text[end:])
    message = refused(BASE, libraries, match)
    assert "has no max_capacitance" in message or "pin A has no rise capacitance" in message
