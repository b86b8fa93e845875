from pathlib import Path

import pytest

from hover_bus.bus import cases, wire
from hover_bus.bus.cases import Case, Driver, Enable, Receiver, Wire
from hover_bus.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
MADE_UP = ROOT / "tests/cases/lef/made_up.tlef"
UM, FF = 1e-6, 1e-15


def made_up_case(length, drivers, receivers=(), layer="met2", width=0.25):
    """A case built in code, positions in um; the first driver enables."""
    return Case("made_up", Path("made_up.toml"), "hd", ("tt_025C_1v80",), Wire(layer, width * UM, length * UM),
                tuple(Driver(name, "ebufn_1", at * UM, None if index == 0 else 0)
                      for index, (name, at) in enumerate(drivers)),
                tuple(Receiver(name, "ebufn_1", "A", at * UM, 2 * FF) for name, at in receivers),
                Enable(drivers[0][0], None, ("rise",), (10e-12,)), 1e-9)


def positions(network, per_ohm):
    """Node positions in m, from the resistance between w0 and each node."""
    found = {network.nodes[0]: 0.0}
    for start, end, ohms in network.resistors:
        found[end] = found[start] + ohms / per_ohm
    return found


# wire of a committed case against the kit's technology LEF

def test_one_driver_case_wire_against_the_nominal_lef():
    case = cases.parse(ROOT / "tests/cases/bus/one_driver.toml")
    assert (case.wire.layer, case.wire.width, case.wire.length) == ("met2", pytest.approx(0.14 * UM), pytest.approx(300 * UM))
    network = wire.network(case, "tt_025C_1v80")

    # met2 in sky130_fd_sc_hd__nom.tlef: RPERSQ 0.125, CPERSQDIST 16.9423E-6 pF/um2, EDGECAPACITANCE 37.759E-6 pF/um
    ohms_per_um = 0.125 / 0.14
    farads_per_um = (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1e-12
    assert ohms_per_um == pytest.approx(0.893, rel=1e-3)
    assert farads_per_um == pytest.approx(0.0779 * FF, rel=1e-3)
    assert network.total_resistance == pytest.approx(267.857142857, rel=1e-9)
    assert network.total_capacitance == pytest.approx(23.3669766 * FF, rel=1e-9)
    assert network.total_resistance == pytest.approx(300 * ohms_per_um)
    assert network.total_capacitance == pytest.approx(300 * farads_per_um)


@pytest.mark.parametrize("corner, rpersq", [("tt_025C_1v80", 0.125), ("ss_125C_1v60", 0.145), ("ff_n40C_1v95", 0.105)])
def test_corner_takes_its_lef_and_only_resistance_moves(corner, rpersq):
    case = cases.parse(ROOT / "tests/cases/bus/one_driver.toml")
    network = wire.network(case, corner)
    assert network.total_resistance == pytest.approx(rpersq / 0.14 * 300)
    assert network.total_capacitance == pytest.approx(23.3669766 * FF, rel=1e-9)


def test_hdll_takes_the_hd_technology_lef():
    for corner in ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"):
        assert wire.layer_rc("hdll", corner, "met2") == wire.layer_rc("hd", corner, "met2")
    assert wire.lef_path("hdll", "ss_125C_1v60").name == "sky130_fd_sc_hd__max.tlef"


def test_unknown_kit_corner_or_layer_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        wire.layer_rc("nokit", "tt_025C_1v80", "met2")
    with pytest.raises(KitError, match="not among the locked corners"):
        wire.layer_rc("hd", "ss_100C_1v60", "met2")
    with pytest.raises(wire.WireError, match="unknown layer 'met9'"):
        wire.layer_rc("hd", "tt_025C_1v80", "met9")


# made-up LEF

def test_made_up_lef_units():
    assert wire.layer_rc("hd", "tt_025C_1v80", "met2", MADE_UP) == pytest.approx((0.1, 20e-6, 40e-12))
    assert wire.layer_rc("hd", "tt_025C_1v80", "met1", MADE_UP) == pytest.approx((0.2, 30e-6, 50e-12))
    assert wire.min_width("hd", "tt_025C_1v80", "met1", MADE_UP) == pytest.approx(0.2 * UM)


def test_made_up_lef_hand_calculation():
    # 0.1 / 0.25 = 0.4 ohm and 20E-6 * 0.25 + 2 * 40E-6 = 85E-6 pF a um
    network = wire.network(made_up_case(95, [("d0", 0), ("d1", 95)]), "tt_025C_1v80", MADE_UP)
    assert network.total_resistance == pytest.approx(38.0)
    assert network.total_capacitance == pytest.approx(95 * 85e-18)


def garbled(tmp_path, old, new, count=1):
    text = MADE_UP.read_text()
    assert text.count(old) >= count
    path = tmp_path / "garbled.tlef"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, problem", [
    ("LAYER met2\n", "LAYER metal2\n", "0 LAYER met2 blocks"),
    ("END met2\n", "END metal2\n", "0 LAYER met2 blocks"),
    ("  RESISTANCE RPERSQ 0.1 ;\nEND met2", "END met2", "has no RESISTANCE RPERSQ"),
    ("  EDGECAPACITANCE 40E-6 ;\n  CAPACITANCE CPERSQDIST 20E-6", "  CAPACITANCE CPERSQDIST 20E-6", "has no EDGECAPACITANCE"),
    ("CPERSQDIST 20E-6 ;", "CPERSQDIST ;", "CAPACITANCE CPERSQDIST is not a positive number"),
    ("RPERSQ 0.1 ;", "RPERSQ 0.l ;", "RESISTANCE RPERSQ is not a positive number: '0.l'"),
    ("RPERSQ 0.1 ;", "RPERSQ -0.1 ;", "RESISTANCE RPERSQ is not a positive number"),
    ("RPERSQ 0.1 ;", "RPERSQ 0.1 0.2 ;", "RESISTANCE RPERSQ is not a positive number"),
    ("EDGECAPACITANCE 40E-6 ;", "EDGECAPACITANCE nan ;", "EDGECAPACITANCE is not a positive number"),
    ("RPERSQ 0.1 ;", "RPERSQ 0.1 ;\n  RESISTANCE RPERSQ 0.2 ;", "gives RESISTANCE RPERSQ twice"),
    ("TYPE ROUTING ;\n  DIRECTION VERTICAL", "TYPE CUT ;\n  DIRECTION VERTICAL", "is not TYPE ROUTING"),
    ("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE FEMTOFARADS 1 ;", "UNITS CAPACITANCE is 'FEMTOFARADS 1'"),
    ("RESISTANCE OHMS 1 ;", "RESISTANCE OHMS 1000 ;", "UNITS RESISTANCE is 'OHMS 1000'"),
    ("UNITS\n", "UNIT\n", "has no UNITS"),
])
def test_missing_or_garbled_layer_fails(tmp_path, old, new, problem):
    path = garbled(tmp_path, old, new)
    with pytest.raises(wire.WireError, match=problem):
        wire.layer_rc("hd", "tt_025C_1v80", "met2", path)


def test_other_layer_of_a_garbled_file_still_reads(tmp_path):
    path = garbled(tmp_path, "RPERSQ 0.1 ;", "RPERSQ x ;")
    assert wire.layer_rc("hd", "tt_025C_1v80", "met1", path)[0] == pytest.approx(0.2)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(wire.WireError, match="missing"):
        wire.layer_rc("hd", "tt_025C_1v80", "met2", tmp_path / "none.tlef")


# pi segments

def test_segments_of_at_most_10_um_with_every_pin_on_its_node():
    case = made_up_case(255, [("d0", 0), ("d1", 37.5), ("d2", 255)], [("near", 3), ("far", 255), ("twin", 37.5)])
    network = wire.network(case, "tt_025C_1v80", MADE_UP)
    per_ohm = 0.1 / (0.25 * UM)
    at = positions(network, per_ohm)

    assert network.nodes[0] == "w0" and network.nodes[-1] == f"w{len(network.nodes) - 1}"
    assert at[network.nodes[-1]] == pytest.approx(255 * UM)
    spans = [ohms / per_ohm for _, _, ohms in network.resistors]
    assert max(spans) <= 10 * UM * (1 + 1e-9)
    # 0-3 um in one segment, 3-37.5 in four, 37.5-255 in 22
    assert len(network.resistors) == 1 + 4 + 22
    assert [start for start, _, _ in network.resistors] == list(network.nodes[:-1])
    assert [end for _, end, _ in network.resistors] == list(network.nodes[1:])
    for item in (*case.drivers, *case.receivers):
        assert at[network.pins[item.name]] == pytest.approx(item.at, abs=1e-12)
    assert network.pins["d1"] == network.pins["twin"]
    assert network.pins["d2"] == network.pins["far"] == network.nodes[-1]
    assert network.pins["d0"] == "w0"


def test_each_segment_puts_half_its_capacitance_at_each_end():
    case = made_up_case(25, [("d0", 0), ("d1", 25)])
    network = wire.network(case, "tt_025C_1v80", MADE_UP)
    per_um = 85e-18
    # three segments of 25/3 um
    segment = 25 / 3 * per_um
    assert [node for node, _ in network.capacitors] == ["w0", "w1", "w2", "w3"]
    assert [farads for _, farads in network.capacitors] == pytest.approx([segment / 2, segment, segment, segment / 2])


@pytest.mark.parametrize("length, count", [(10, 1), (10.000001, 2), (20, 2), (20.5, 3), (9.999, 1)])
def test_segment_count_just_past_10_um(length, count):
    network = wire.network(made_up_case(length, [("d0", 0), ("d1", length)]), "tt_025C_1v80", MADE_UP)
    assert len(network.resistors) == count


def test_pin_off_the_wire_fails():
    case = made_up_case(50, [("d0", 0), ("d1", 50.5)])
    with pytest.raises(wire.WireError, match="off the wire"):
        wire.network(case, "tt_025C_1v80", MADE_UP)
